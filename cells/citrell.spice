* citrell: the analog core, joining the leaf blocks
.subckt citrell vdd vss ref en cp_en pfd_en pd rstb preset_en psel1 psel0
+ band5 band4 band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0
+ n3 n2 n1 n0 div clk_out vc order busy
xpfd  vdd vss pfd_en ref div up upb dn dnb order busy citrell_pfd
xcp   vdd vss cp_en up upb dn dnb vcp ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0 citrell_cp
xlpf  vdd vss vcp vc vpreset preset_en citrell_lpf
xbias vdd vss pd vc psel1 psel0 vtune nbias ibias vpreset citrell_bias
xring vdd vss en vtune nbias band5 band4 band3 band2 band1 band0 o1p o1n o2p o2n o3p o3n citrell_ring
* buffer 1 drives the divider, buffer 2 the output, buffer 3 is the dummy that loads stage 3
* like the others so the three stages see equal loads
xbuf1 vdd vss o1p o1n clk_div citrell_buf
xbuf2 vdd vss o2p o2n clk_out citrell_buf
xbuf3 vdd vss o3p o3n dummy_out citrell_buf
xmmd  vdd vss clk_div rstb n3 n2 n1 n0 div citrell_mmd
* wire loads of the joining routes (estimated lengths)
cw_vc     vc     vss 15f  $ vc from the filter to the bias block, ~150 um met2
cw_vtune  vtune  vss 10f  $ vtune to the three triode PMOS loads, ~100 um met2
cw_nbias  nbias  vss 10f  $ nbias to the ring tails, ~100 um met2
cw_ibias  ibias  vss 8f   $ ibias to the pump, ~80 um met2
cw_vpre   vpreset vss 8f  $ vpreset to the filter, ~80 um met2
cw_div    div    vss 5f   $ div from the divider to the PFD, ~50 um met1
cw_clkdiv clk_div vss 3f  $ buffer 1 to the divider clock, ~30 um met1
cw_dummy  dummy_out vss 1f $ dummy buffer output stub, ~10 um met1
cw_out    clk_out vss 5f  $ output clock to the pin, ~50 um met2
cw_busy   busy   vss 5f   $ busy to the logic, ~50 um met1
.ends citrell
