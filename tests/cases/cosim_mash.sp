* cosim_mash: citrell_mash co-simulated in ngspice through d_cosim (Icarus, ivlng)
*
* Run from the repository root after `make cosim`:  ngspice -b tests/cases/cosim_mash.sp
* d_cosim opens sim_args relative to ngspice's working directory, and ngspice lowers the case of
* the path: build/cosim/citrell_mash.vvp is all lower case. A missing .vvp gives only a warning
* (mismatched co-simulator input counts 5/0) and the outputs stay 0, which fails the checks below.
*
* ref 100 MHz, DIV 100 MHz 1 ns after ref, 100 ps edges through 50 ohm into 5 fF; reset low until
* 25 ns; `recentre` pulsed over the ref edge at 205 ns; spread off until 400.5 ns, then on at the
* wrapper's fixed ratio 9 + 1022362/2^20 = 9.975. The DIV-domain word is decoded after each DIV
* edge k (6 + 10k ns), sampled 5 ns later. Checks: words 3..40 are 10 (spread off); words 46..67
* lie within 6..13 and are not all 10 (spread on, through the FIFO). Exits 0 only if all hold.

.param vh=1.8 tedge=100p

vref  refs 0 pulse(0 {vh} 5n {tedge} {tedge} {5n-tedge} 10n)
vdiv  divs 0 pulse(0 {vh} 6n {tedge} {tedge} {5n-tedge} 10n)
vrst  rsts 0 pwl(0 0 25n 0 {25n+tedge} {vh})
vsen  sens 0 pwl(0 0 400.5n 0 {400.5n+tedge} {vh})
vrc   rcs  0 pwl(0 0 200.5n 0 {200.5n+tedge} {vh} 210.5n {vh} {210.5n+tedge} 0)

rref refs ref 50
rdiv divs div 50
rrst rsts rstb 50
rsen sens sen 50
rrc  rcs  rc 50
cref ref 0 5f
cdiv div 0 5f
crst rstb 0 5f
csen sen 0 5f
crc  rc 0 5f

abridge [ref div rstb sen rc] [dref ddiv drstb dsen drc] adcb
.model adcb adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* inputs: ref_clk div_clk rstb spread_en recentre; output n_out[3:0], most significant first
adut [dref ddiv drstb dsen drc] [dn3 dn2 dn1 dn0] mash
.model mash d_cosim simulation="ivlng" sim_args=["build/cosim/citrell_mash.vvp"] delay=100p

adac [dn3 dn2 dn1 dn0] [n3 n2 n1 n0] dacb
.model dacb dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

bn nval 0 v=8*v(n3)+4*v(n2)+2*v(n1)+v(n0)

.control
set num_threads=1
tran 20p 690n
let k = 3
let bad = 0
let nonten = 0
while k < 68
  let ts = 11n + k*10n
  let nk = -1
  meas tran nk find v(nval) at=$&ts
  echo cosim_mash word $&k n = $&nk
  if k <= 40
    if abs(nk - 10) > 0.1
      let bad = bad + 1
    end
  end
  if k >= 46
    if nk < 5.9
      let bad = bad + 1
    end
    if nk > 13.1
      let bad = bad + 1
    end
    if abs(nk - 10) > 0.1
      let nonten = nonten + 1
    end
  end
  let k = k + 1
end
if nonten = 0
  let bad = bad + 1
end
echo cosim_mash: words out of place $&bad, words other than 10 with spread on $&nonten
if bad = 0
  echo cosim_mash: PASS
  quit 0
end
echo cosim_mash: FAIL
quit 1
.endc
.end
