"""Ring bench: every band of citrell_ring at the control-voltage ends, driven by citrell_bias
and loaded by three citrell_buf (divider, clock output, dummy), as in the product.

Session 1 runs all 64 bands at vc = 0.3 V and 1.5 V in one ngspice session (alter on the band
and vc sources). Session 2 takes the band nearest 1.0 GHz at vc = 0.9 V and runs it at 0.8, 0.9
and 1.0 V (local Kvco, power). Session 3 powers that band up from zero at -40 and 125 C (drift
and start-up). Frequency comes from interpolated zero crossings of the differential stage-2
output (the clock buffer's input) over several periods after start-up. Figures are schematic
figures at the corner signoff hands over.

Operating points. The kit's xhigh_po body is an expression of its own voltage that turns
negative at ~13 V across a 1.23 um body, so the solver can land on a false solution that no
powered circuit reaches: at ss, 1.71 V, -40 C, band 31, a direct solve put stage 3's load-unit
middle nodes at -64 and -124 V, o3p/o3n at 9 V and 20.6 mA in a still ring. Source stepping
was no cure: at tt, band 15, vc 0.8 V it put the replica's node r at -1.1 V and vtune at the
rail. So every operating point is checked (key nodes within the rails at t = 0: an op outside
them fails the bench), and the temperature runs, which met the false solution, start from zero
supply instead (the start silicon has; it found the ring oscillating at 1190 MHz there).

Prints fmin_mhz, fmax_mhz, overlap_min_pct, drift_pct, kvco_mhz_per_v, band_1ghz,
ring_power_mw, and the supporting figures; writes $SIGNOFF_DIR/tuning.csv (band, vc_v, f_mhz).
Exits non-zero if any simulation or measure fails, if the ring fails to start from zero supply
at either temperature end, or if any band's f(1.5 V) <= f(0.3 V) (review R1: the tuning sign).
"""
import csv
import math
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
# Power-up runs (drift, start-up): every supply, the enable, the band bits and vc ramp from 0 V
# in RAMP; kicks of the start-up source at 30 and 60 ns stand in for noise (a simulated ring is
# exactly balanced); two windows of POWERUP periods after POWERUP_T0 must agree within SETTLED
# (the bias settles within ~100 ns from zero: the start-up leg, then vtune's 0.5 pF slewing).
RAMP = "10n"
POWERUP_T0 = 120e-9
POWERUP = 10
SETTLED = 0.001


def sources(vdd, powerup=None):
    """Supplies, enable, vc and band sources: constant (altered later), or, for POWERUP = (band,
    vc), ramps from 0 V in RAMP to their values."""
    if powerup is None:
        level = dict(vdd="{vdd}", vc="0.9", **{f"b{k}": "0" for k in range(6)})
    else:
        band, vc = powerup
        level = dict(vdd=f"{vdd}", vc=f"{vc}", **{f"b{k}": f"{vdd if (band >> k) & 1 else 0}" for k in range(6)})
        level = {key: f"pwl(0 0 {RAMP} {value})" for key, value in level.items()}
    return "\n".join([
        "* supplies, each measured apart (ring, bias, buffers)",
        f"vring vdd_r 0 {level['vdd']}",
        f"vbias vdd_b 0 {level['vdd']}",
        f"vbuf vdd_f 0 {level['vdd']}",
        "* controls through 1 k, as from logic; vc through 1 k from the filter side",
        f"ven en_s 0 {level['vdd']}",
        "ren en_s en 1k",
        "vpd pd 0 0",
        f"vvc vc_s 0 {level['vc']}",
        "rvc vc_s vc 1k",
        "vps1 ps1 0 0",
        "vps0 ps0 0 0",
    ] + [f"vb{k} b{k}s 0 {level[f'b{k}']}" for k in range(5, -1, -1)])


def deck(body, powerup=None):
    """The bench netlist around the cells, with a .control BODY; POWERUP = (band, vc) ramps the
    sources from zero for a transient started with uic (no operating point)."""
    c = corner()
    kick = "pulse(0 300u 0.1n 20p 20p 0.3n 1)" if powerup is None else "pulse(0 300u 30n 20p 20p 0.3n 30n 2)"
    first = guesses(c["vdd"]) if powerup is None else "* no first guesses: the run starts from zero (uic)"
    return f"""* citrell ring bench: ring + bias + three buffers ({c['name']})
.include {c['header']}
.include {c['netlist']}
{sources(c['vdd'], powerup)}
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
ikick o1p 0 {kick}
{first}
.control
set num_threads=1
option method=trap
{body}
.endc
.end
"""


def guesses(vdd):
    """First guesses for the operating point. A power-up deck has none: it starts from zero (a
    nodeset there gave a start inconsistent with zero supply and a time step too small at
    ff, -40 C)."""
    return f"""* first guesses for the operating point (typical values): the kit's xhigh_po expression
* overflows on wild Newton trials, and ngspice reports that as an error
.nodeset v(o2p)={vdd - 0.3:.3f} v(o2n)={vdd - 0.3:.3f} v(o3p)={vdd - 0.3:.3f} v(o3n)={vdd - 0.3:.3f}
.nodeset v(xbias.pg)=0.43 v(xbias.nd)=0.79 v(nbias)=0.9 v(ibias)=0.79 v(xbias.rb)={vdd / 2:.3f}
.nodeset v(vtune)={vdd - 0.63:.3f} v(xbias.x)={vdd - 0.345:.3f} v(xbias.r)={vdd - 0.345:.3f}
.nodeset v(xbias.y)=0.78 v(xbias.sn)=0.35 v(xbias.snm)=0.23 v(xbias.snn)=0.12 v(xbias.pdn)=0.7
.nodeset v(xbias.sp)={vdd - 0.4:.3f} v(xbias.spm)={vdd - 0.2:.3f} v(xbias.at)=0.18
.nodeset v(xbias.a1)=0.64 v(xbias.o1)={vdd - 0.55:.3f} v(xbias.ot)=0.67
{ring_nodesets(vdd)}"""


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
        *op_range(label),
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


# Nodes that a false operating point throws outside the rails (seen: stage 3's outputs and load
# units, the replica's r and x); a powered circuit keeps every node within them.
OP_NODES = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "vtune", "nbias", "xbias.r", "xbias.x",
            "xbias.rb", "xbias.pg", "xbias.y"] + [
    f"xring.xs{k}.{n}" for k in (1, 2, 3) for n in ("cs", "xlp0.mid", "xln0.mid", "xlp1.mid", "xln1.mid")]
OP_MARGIN = 0.3  # V beyond either rail


def op_range(label):
    """Control lines: LABEL_oplo and LABEL_ophi, the least and greatest of OP_NODES at t = 0."""
    lines = [f"let oplo = v({OP_NODES[0]})[0]", "let ophi = oplo"]
    for node in OP_NODES[1:]:
        lines += [f"let opv = v({node})[0]",
                  "let oplo = (oplo + opv - abs(oplo - opv))/2",
                  "let ophi = (ophi + opv + abs(ophi - opv))/2"]
    return lines + [f"let {label}_oplo = oplo", f"let {label}_ophi = ophi", f"print {label}_oplo {label}_ophi"]


def op_sane(values, labels, vdd):
    """Every run's operating point within the rails (OP_MARGIN); else the bench fails."""
    for label in labels:
        lo, hi = values.get(label + "_oplo"), values.get(label + "_ophi")
        if lo is None or hi is None:
            raise SimulationFailed(f"{label}: no operating-point range")
        if not (math.isfinite(lo) and math.isfinite(hi)) or lo < -OP_MARGIN or hi > vdd + OP_MARGIN:
            raise SimulationFailed(f"{label}: false operating point, a node at {lo:.2f} or {hi:.2f} V (rails 0 and {vdd} V)")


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
    op_sane(values, [label for label in expect if not label.endswith("_buf")], corner()["vdd"])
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
    op_sane(values, [label for label in expect if not label.endswith("_buf")], corner()["vdd"])
    one_mode(values, expect)
    return values


def measure_powerup(label, f_guess_mhz):
    """Control lines: a transient from zero supply; the frequency in two windows of POWERUP
    periods after POWERUP_T0, from the ring (LABEL_a, LABEL) and the clock buffer (LABEL_buf)."""
    t0 = POWERUP_T0
    stop = t0 + (2 * POWERUP + 2) / (0.7 * f_guess_mhz * 1e6)  # room for a ring 30% slower
    level = corner()["vdd"] / 2
    return [
        f"tran {LOCAL['step']} {stop:.4g} uic",
        "let d = v(o2p) - v(o2n)",
        f"meas tran ta when d=0 rise=1 td={t0:.4g}",
        f"meas tran tb when d=0 rise={1 + POWERUP} td={t0:.4g}",
        f"meas tran tc when d=0 rise={1 + 2 * POWERUP} td={t0:.4g}",
        f"let {label}_a = {POWERUP}/(tb - ta)/1e6",
        f"let {label} = {POWERUP}/(tc - tb)/1e6",
        f"meas tran ca when v(clk_out)={level} rise=1 td=tb",
        f"meas tran cb when v(clk_out)={level} rise={1 + POWERUP} td=tb",
        f"let {label}_buf = {POWERUP}/(cb - ca)/1e6",
        f"print {label}_a {label} {label}_buf",
    ]


def settled(values, labels):
    """Each power-up run's two windows must agree within SETTLED: a ring still starting, or a
    bias still moving, fails rather than gives a figure."""
    for label in labels:
        first, last = values.get(label + "_a"), values.get(label)
        if first is None or last is None:
            raise SimulationFailed(f"{label}: no frequency after power-up")
        if not (math.isfinite(first) and math.isfinite(last)) or not last > 0 or abs(first - last) > SETTLED * last:
            raise SimulationFailed(f"{label}: not settled after power-up ({first:.2f} then {last:.2f} MHz)")


def session_temp(folder, band, f_guess_mhz):
    """The chosen band at vc = 0.9 V powered up from zero at each temperature end: the drift,
    and the proof that the ring starts there. One deck a temperature (uic takes its sources'
    values at t = 0, so each run is a fresh power-up)."""
    freqs = []
    for temp in TEMPS:
        label = name(band, 0.9, temp)
        body = ["let vdd = " + str(corner()["vdd"]), f"option temp={temp}"]
        body += measure_powerup(label, f_guess_mhz) + ["quit"]
        tag = f"ring_temp_{'m' if temp < 0 else ''}{abs(round(temp))}"
        _, values = run(deck("\n".join(body), powerup=(band, 0.9)), folder, tag,
                        expect=[label, label + "_a", label + "_buf"])
        settled(values, [label])
        one_mode(values, [label + "_buf"])
        freqs.append(values[label])
    return freqs


def one_mode(values, labels):
    """The ring's differential output and the clock buffer's output must agree: a ring caught
    in a mixed mode (its two halves not in antiphase) or a buffer that misses edges fails, and
    so does a missing or non-finite figure."""
    for label in labels:
        if label.endswith("_buf"):
            ring, buf = values.get(label[:-4]), values.get(label)
            if ring is None or buf is None:
                raise SimulationFailed(f"{label[:-4]}: no frequency from the ring or the clock buffer")
            if not (math.isfinite(ring) and math.isfinite(buf)) or not ring > 0 or abs(buf - ring) > AGREE * ring:
                raise SimulationFailed(f"{label[:-4]}: ring {ring:.2f} MHz, clock buffer {buf:.2f} MHz")


def checked_ends(ends):
    """ENDS (band -> (f at 0.3 V, f at 1.5 V)) with every band from the lowest to the highest
    present and every frequency finite and positive; anything else fails."""
    bands = sorted(ends)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise SimulationFailed(f"band ends missing: have {bands}")
    for band in bands:
        pair = ends[band]
        if len(pair) != 2 or not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in pair):
            raise SimulationFailed(f"band {band}: garbled ends {pair!r}")
    return bands


def overlaps(ends):
    """Overlap of each neighbouring pair of bands over vc 0.3-1.5 V, as a share (%) of the
    wider band's width; ENDS maps band -> (f at 0.3 V, f at 1.5 V)."""
    shares = []
    for band in checked_ends(ends)[:-1]:
        lo1, hi1 = sorted(ends[band])
        lo2, hi2 = sorted(ends[band + 1])
        wide = max(hi1 - lo1, hi2 - lo2)
        if wide <= 0:
            raise SimulationFailed(f"bands {band} and {band + 1} have no width")
        shares.append(100.0 * max(0.0, min(hi1, hi2) - max(lo1, lo2)) / wide)
    return shares


def wrong_sign(ends):
    """Bands whose frequency does not rise from vc = 0.3 V to 1.5 V (review R1)."""
    return [band for band in checked_ends(ends) if ends[band][1] <= ends[band][0]]


def main():
    start = time.time()
    c = corner()
    folder = c["dir"] / "ring"
    f = session_ends(folder)
    ends = {band: (f[band, 0.3], f[band, 1.5]) for band in BANDS}
    wrong = wrong_sign(ends)
    share = overlaps(ends)
    # the band whose mid-control estimate lies nearest 1 GHz, and its neighbours, at 0.9 V
    guess = min(BANDS, key=lambda b: abs(sum(ends[b]) / 2 - TARGET_MHZ))
    candidates = [b for b in (guess - 1, guess, guess + 1) if b in BANDS]
    local = session_local(folder, candidates)
    band = min(candidates, key=lambda b: abs(local[name(b, 0.9)] - TARGET_MHZ))
    if band != candidates[-1]:  # the powers printed belong to the last band run: rerun the chosen
        local = session_local(folder, [band])
    f_cold, f_hot = session_temp(folder, band, local[name(band, 0.9)])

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
