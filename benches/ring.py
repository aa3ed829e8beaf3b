"""Ring bench: every band of citrell_ring at the control-voltage ends, driven by citrell_bias
and loaded by three citrell_buf (divider, clock output, dummy), as in the product.

Session 1 runs all 64 bands at vc = 0.3 V and 1.5 V in one ngspice session (alter on the band
and vc sources). Session 2 takes the band nearest 1.0 GHz at vc = 0.9 V and runs it at 0.8, 0.9
and 1.0 V (local Kvco, power) and at -40 and 125 C (drift). Frequency comes from interpolated
zero crossings of the differential stage-2 output (the clock buffer's input) over several periods
after start-up. Figures are schematic figures at the corner signoff hands over.

Prints fmin_mhz, fmax_mhz, overlap_min_pct, drift_pct, kvco_mhz_per_v, band_1ghz,
ring_power_mw, and the supporting figures; writes $SIGNOFF_DIR/tuning.csv (band, vc_v, f_mhz).
Exits non-zero if any simulation or measure fails, or if any band's f(1.5 V) <= f(0.3 V)
(review R1: the tuning sign).
"""
import csv
import sys
import time
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model.ngspice import SimulationFailed, corner, run  # noqa: E402

BANDS = range(64)
VC_ENDS = (0.3, 1.5)
VC_LOCAL = (0.8, 0.9, 1.0)
TEMPS = (-40.0, 125.0)
TARGET_MHZ = 1000.0
# Transients. The band ends: 3 periods after 3 ns of start-up, 20 ps steps (50 a cycle at
# 1 GHz); each run's length is set from the lowest frequency already measured below it (the
# band under it, or the same band at 0.3 V), so the window always holds the periods. The chosen
# band (Kvco, drift, power): 10 periods, 12 ps steps. A scratch run of one band at tt moved by
# 0.06% from 2 to 5 ns of settling and by 0.08% from 12 to 20 ps steps.
ENDS = dict(step="20p", stop="tstop", settle="3n", periods=3)
LOCAL = dict(step="12p", stop="18n", settle="3n", periods=10)
F_FLOOR_GHZ = 0.4  # the first run's window: 3 ns + 4.5 periods at 400 MHz
AGREE = 0.01  # the clock buffer's output must give the same frequency (one oscillation mode)


def deck(body):
    """The bench netlist around the cells, with a .control BODY."""
    c = corner()
    return f"""* citrell ring bench: ring + bias + three buffers ({c['name']})
.include {c['header']}
.include {c['netlist']}
* supplies, each measured apart (ring, bias, buffers)
vring vdd_r 0 {{vdd}}
vbias vdd_b 0 {{vdd}}
vbuf vdd_f 0 {{vdd}}
* controls through 1 k, as from logic; vc through 1 k from the filter side
ven en_s 0 {{vdd}}
ren en_s en 1k
vpd pd 0 0
vvc vc_s 0 0.9
rvc vc_s vc 1k
vps1 ps1 0 0
vps0 ps0 0 0
vb5 b5s 0 0
vb4 b4s 0 0
vb3 b3s 0 0
vb2 b2s 0 0
vb1 b1s 0 0
vb0 b0s 0 0
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
xbias vdd_b 0 pd vc ps1 ps0 vtune nbias ibias vpreset citrell_bias
* the pump's input diode takes ibias; the filter's preset gate loads vpreset
xpump ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpre vpreset 0 1p
xring vdd_r 0 en vtune nbias b5 b4 b3 b2 b1 b0 o1p o1n o2p o2n o3p o3n citrell_ring
xbuf1 vdd_f 0 o1p o1n div_clk citrell_buf
xbuf2 vdd_f 0 o2p o2n clk_out citrell_buf
xbuf3 vdd_f 0 o3p o3n dummy citrell_buf
* next stages: the divider's TSPC clock, the clock output's route, the dummy's stub
cdiv div_clk 0 10f
cout clk_out 0 20f
cdum dummy 0 5f
* start-up kick from outside: 300 uA for 0.3 ns pulled from o1p (~0.3 V). Holding o1p/o1n
* apart by .ic instead let the operating point land on a false solution (ff_cold, band 18).
ikick o1p 0 pulse(0 300u 0.1n 20p 20p 0.3n 1)
* first guesses for the operating point (typical values): the kit's xhigh_po expression
* overflows on wild Newton trials, and ngspice reports that as an error
.nodeset v(o2p)={c['vdd'] - 0.3:.3f} v(o2n)={c['vdd'] - 0.3:.3f} v(o3p)={c['vdd'] - 0.3:.3f} v(o3n)={c['vdd'] - 0.3:.3f}
.nodeset v(xbias.pg)=0.43 v(xbias.nd)=0.79 v(nbias)=0.9 v(ibias)=0.79 v(xbias.rb)={c['vdd'] / 2:.3f}
.nodeset v(vtune)={c['vdd'] - 0.63:.3f} v(xbias.x)={c['vdd'] - 0.345:.3f} v(xbias.r)={c['vdd'] - 0.345:.3f}
.nodeset v(xbias.y)=0.78 v(xbias.sn)=0.35 v(xbias.snm)=0.23 v(xbias.snn)=0.12 v(xbias.pdn)=0.7
.nodeset v(xbias.sp)={c['vdd'] - 0.4:.3f} v(xbias.spm)={c['vdd'] - 0.2:.3f} v(xbias.at)=0.18
.nodeset v(xbias.a1)=0.64 v(xbias.o1)={c['vdd'] - 0.55:.3f} v(xbias.ot)=0.67
{ring_nodesets(c['vdd'])}
.control
set num_threads=1
option method=trap
{body}
.endc
.end
"""


def ring_nodesets(vdd):
    """First guesses inside the ring: segment and load-unit nodes near vdd, tail nodes low.
    Without them a band change can land the operating point on a false solution with the
    xhigh_po voltage coefficient turned negative (seen at ff_cold, band 18)."""
    lines = []
    for stage in (1, 2, 3):
        here = f"xring.xs{stage}"
        nodes = [f"v({here}.cs)=0.7", f"v({here}.t0)=0.3", f"v({here}.t0u)=0.3"]
        nodes += [f"v({here}.xl{side}0.mid)={vdd - 0.1:.3f}" for side in "pn"]
        for k in range(6):
            nodes += [f"v({here}.t{k})=0.3"] if k else []
            for side in "pn":
                unit = f"xl{side}{k}" if k else f"xl{side}0u"
                nodes += [f"v({here}.s{side}{k})={vdd - 0.05:.3f}", f"v({here}.{unit}.mid)={vdd - 0.1:.3f}"]
        lines += [".nodeset " + " ".join(nodes[i:i + 6]) for i in range(0, len(nodes), 6)]
    return "\n".join(lines)


def name(band, vc, temp=None):
    tag = f"f_b{band}_v{round(vc * 100)}"
    return tag if temp is None else f"{tag}_t{'m' if temp < 0 else ''}{abs(round(temp))}"


def measure(label, run, power=False):
    """Control lines: one transient; the frequency as LABEL (MHz) from the ring's differential
    stage-2 output, and as LABEL_buf from the clock buffer's output; optionally the powers."""
    step, stop, settle, periods = run["step"], run["stop"], run["settle"], run["periods"]
    lines = [
        f"tran {step} {'$&tstop' if stop == 'tstop' else stop}",
        "let d = v(o2p) - v(o2n)",
        f"meas tran ta when d=0 rise=1 td={settle}",
        f"meas tran tb when d=0 rise={1 + periods} td={settle}",
        f"let {label} = {periods}/(tb - ta)/1e6",
        f"meas tran ca when v(clk_out)={corner()['vdd'] / 2} rise=1 td={settle}",
        f"meas tran cb when v(clk_out)={corner()['vdd'] / 2} rise={1 + periods} td={settle}",
        f"let {label}_buf = {periods}/(cb - ca)/1e6",
        f"print {label} {label}_buf",
    ]
    if power:
        lines += [
            f"meas tran ir avg i(vring) from={settle} to={stop}",
            f"meas tran ib avg i(vbias) from={settle} to={stop}",
            f"meas tran if avg i(vbuf) from={settle} to={stop}",
            f"meas tran vtune_v avg v(vtune) from={settle} to={stop}",
            "let ring_power_mw = -ir*vdd*1e3",
            "let bias_power_mw = -ib*vdd*1e3",
            "let buf_power_mw = -if*vdd*1e3",
            "let nbias_v = v(nbias)[0]",
            "let ibias_v = v(ibias)[0]",
            "print ring_power_mw bias_power_mw buf_power_mw nbias_v ibias_v",
        ]
    return lines


def set_band(band):
    return [f"alter vb{k} dc={corner()['vdd'] if (band >> k) & 1 else 0}" for k in range(6)]


def window(f_ghz_vector):
    """Control line: tstop for 4.5 periods, after the settling time, of the frequency (GHz)
    held in F_GHZ_VECTOR, less 10%."""
    return f"let tstop = 3e-9 + 4.5/({f_ghz_vector}*0.9e9)"


def session_ends(folder):
    body = ["let vdd = " + str(corner()["vdd"]), f"let flow = {F_FLOOR_GHZ}"]
    expect = []
    for band in BANDS:
        body += set_band(band)
        for vc in VC_ENDS:
            body.append(f"alter vvc dc={vc}")
            body.append(window("flow"))
            body += measure(name(band, vc), ENDS)
            expect += [name(band, vc), name(band, vc) + "_buf"]
            if vc == VC_ENDS[0]:
                body.append(f"let flow = {name(band, vc)}/1000")
    body.append("quit")
    _, values = run(deck("\n".join(body)), folder, "ring_ends", minutes=25, expect=expect)
    one_mode(values, expect)
    return {(band, vc): values[name(band, vc)] for band in BANDS for vc in VC_ENDS}


def session_local(folder, bands):
    """Each candidate band at 0.9 V; the chosen one later at 0.8/1.0 V and both temperatures."""
    body = ["let vdd = " + str(corner()["vdd"])]
    expect = []
    for band in bands:
        body += set_band(band)
        for vc in VC_LOCAL:
            body.append(f"alter vvc dc={vc}")
            body += measure(name(band, vc), LOCAL, power=(vc == 0.9))
            expect += [name(band, vc), name(band, vc) + "_buf"]
    body.append("quit")
    _, values = run(deck("\n".join(body)), folder, "ring_local", expect=expect + ["ring_power_mw"])
    one_mode(values, expect)
    return values


def session_temp(folder, band):
    body = ["let vdd = " + str(corner()["vdd"])] + set_band(band) + ["alter vvc dc=0.9"]
    expect = []
    for temp in TEMPS:
        body.append(f"option temp={temp}")
        body += measure(name(band, 0.9, temp), LOCAL)
        expect += [name(band, 0.9, temp), name(band, 0.9, temp) + "_buf"]
    body.append("quit")
    _, values = run(deck("\n".join(body)), folder, "ring_temp", expect=expect)
    one_mode(values, expect)
    return [values[name(band, 0.9, t)] for t in TEMPS]


def one_mode(values, labels):
    """The ring's differential output and the clock buffer's output must agree: a ring caught
    in a mixed mode (its two halves not in antiphase) or a buffer that misses edges fails."""
    for label in labels:
        if label.endswith("_buf"):
            ring, buf = values[label[:-4]], values[label]
            if not ring > 0 or abs(buf - ring) > AGREE * ring:
                raise SimulationFailed(f"{label[:-4]}: ring {ring:.2f} MHz, clock buffer {buf:.2f} MHz")


def overlaps(ends):
    """Overlap of each neighbouring pair of bands over vc 0.3-1.5 V, as a share (%) of the
    wider band's width; ENDS maps band -> (f at 0.3 V, f at 1.5 V)."""
    shares = []
    for band in sorted(ends)[:-1]:
        lo1, hi1 = sorted(ends[band])
        lo2, hi2 = sorted(ends[band + 1])
        wide = max(hi1 - lo1, hi2 - lo2)
        if wide <= 0:
            raise SimulationFailed(f"bands {band} and {band + 1} have no width")
        shares.append(100.0 * max(0.0, min(hi1, hi2) - max(lo1, lo2)) / wide)
    return shares


def main():
    start = time.time()
    c = corner()
    folder = c["dir"] / "ring"
    f = session_ends(folder)
    ends = {band: (f[band, 0.3], f[band, 1.5]) for band in BANDS}
    wrong = [band for band in BANDS if ends[band][1] <= ends[band][0]]
    share = overlaps(ends)
    # the band whose mid-control estimate lies nearest 1 GHz, and its neighbours, at 0.9 V
    guess = min(BANDS, key=lambda b: abs(sum(ends[b]) / 2 - TARGET_MHZ))
    candidates = [b for b in (guess - 1, guess, guess + 1) if b in BANDS]
    local = session_local(folder, candidates)
    band = min(candidates, key=lambda b: abs(local[name(b, 0.9)] - TARGET_MHZ))
    if band != candidates[-1]:  # the powers printed belong to the last band run: rerun the chosen
        local = session_local(folder, [band])
    f_cold, f_hot = session_temp(folder, band)

    rows = [(b, vc, f[b, vc]) for b in BANDS for vc in VC_ENDS]
    rows += [(band, vc, local[name(band, vc)]) for vc in VC_LOCAL]
    with open(c["dir"] / "tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vc_v", "f_mhz"])
        writer.writerows(sorted(rows))

    f09 = local[name(band, 0.9)]
    print(f"fmin_mhz = {min(v for pair in ends.values() for v in pair):.2f}")
    print(f"fmax_mhz = {max(v for pair in ends.values() for v in pair):.2f}")
    print(f"overlap_min_pct = {min(share):.2f}")
    print(f"band_1ghz = {band}")
    print(f"f_band_1ghz_mhz = {f09:.2f}")
    print(f"kvco_mhz_per_v = {(local[name(band, 1.0)] - local[name(band, 0.8)]) / 0.2:.2f}")
    print(f"band_mid_pct = {100 * (f09 - ends[band][0]) / (ends[band][1] - ends[band][0]):.2f}")
    print(f"drift_pct = {100 * abs(f_hot - f_cold) / f09:.3f}")
    print(f"f_cold_mhz = {f_cold:.2f}")
    print(f"f_hot_mhz = {f_hot:.2f}")
    steps = [ends[b + 1][0] - ends[b][0] for b in BANDS if b + 1 in BANDS]
    print(f"step_max_mhz = {max(steps):.2f}")
    print(f"step_min_mhz = {min(steps):.2f}")
    for key in ("ring_power_mw", "bias_power_mw", "buf_power_mw", "vtune_v", "nbias_v", "ibias_v"):
        print(f"{key} = {local[key]:.4f}")
    print(f"wrong_sign_bands = {len(wrong)}")
    print(f"bench_minutes = {(time.time() - start) / 60:.2f}")
    if wrong:
        print(f"bands with f(1.5 V) <= f(0.3 V): {wrong}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationFailed as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(2)
