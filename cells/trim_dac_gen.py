#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_dac_gen.py  types out trim_dac.spice and trim_dac_half.spice
# ----------------------------------------------------------------------------
# Junction areas and perimeters follow the kit's own formulas for sg13_hv
# fingers. Run: python3 cells/trim_dac_gen.py > cells/trim_dac.spice
#          and: python3 cells/trim_dac_gen.py half > cells/trim_dac_half.spice
import sys

if sys.argv[1:] not in ([], ["half"]):
    sys.exit("usage: trim_dac_gen.py [half]")
half = sys.argv[1:] == ["half"]
cell = "trim_dac_half" if half else "trim_dac"

def geometry(w, ng, z1=0.34e-6, z2=0.38e-6, apart=False):
    wf = w/ng
    if apart:
        a = ng*wf*z1; p = ng*2*(wf+z1)
        return a, a, p, p
    if ng % 2:
        a = wf*(z1+(ng-1)/2*z2); p = 2*(wf*((ng-1)/2+1)+z1+(ng-1)/2*z2)
        return a, a, p, p
    as_ = wf*(2*z1+max(0,(ng-2)/2)*z2); ad = wf*z2/2*ng
    ps = 2*(wf*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2); pd = (wf+z2)*ng
    return ad, as_, pd, ps


def num(x):
    return f"{x:.4g}"

def dev(name, d, gate, s, b, model, w, l, ng, note, apart=False):
    ad, as_, pd, ps = geometry(w * 1e-6, ng, apart=apart)
    cols = [f"{name:<13}", f"{d:<10}", f"{gate:<12}", f"{s:<9}", f"{b:<4}", f"{model:<13}",
            f"w={num(w)}u".ljust(9), f"l={num(l)}u".ljust(8), f"ng={ng}".ljust(6),
            f"ad={num(ad*1e12)}p".ljust(10), f"as={num(as_*1e12)}p".ljust(10),
            f"pd={num(pd*1e6)}u".ljust(10), f"ps={num(ps*1e6)}u".ljust(10)]
    return " ".join(cols) + f" $ {note}"

title = {
    "trim_dac": "6-bit offset trim DAC with half-step centring",
    "trim_dac_half": "trim DAC at half unit current, quadrature pair",
}
typed = "trim_dac_gen.py half" if half else "trim_dac_gen.py"
out = [
    "* " + "-" * 76,
    f"* {cell}.spice  {title[cell]}",
    "* " + "-" * 76,
    f"* Typed out by {typed} beside it; change the script, not this file.",
    "",
    f".subckt {cell} trim0 trim1 trim2 trim3 trim4 trim5 done out_p out_n nbias vcc vlogic vss",
    "",
]
sect = lambda t: out.extend(["* " + "-" * 76, "* " + t, "* " + "-" * 76])

sect("Unit bias")
out += [
"* The sources are not mirrored from nbias directly. A narrow finger carries",
"* more current per width than the 5 um fingers of the nbias diode, and the",
"* excess depends on corner and temperature (30 to 65 % for 1.1 um).",
"* The copy is therefore turned round in a PMOS mirror into a diode built",
"* from the same fingers as the sources.",
]
if half:
    out += [
"* The PMOS diode has two fingers against the copy's one, so the unit",
"* current is halved while every NMOS finger keeps the single DAC's width.",
    ]
out += [
dev("xcopy", "pbias", "nbias", "vss", "vss", "sg13_hv_nmos", 5.6, 1, 1, "one finger near the nbias diode's 5 um, 56 uA"),
dev("xpdiode", "pbias", "pbias", "vcc", "vcc", "sg13_hv_pmos", 20, 1, 2, "two fingers, 28 uA into xunit_ref")
if half else
dev("xpdiode", "pbias", "pbias", "vcc", "vcc", "sg13_hv_pmos", 10, 1, 1, "low overdrive for 2.25 V"),
dev("xpcopy", "unit_bias", "pbias", "vcc", "vcc", "sg13_hv_pmos", 10, 1, 1, "1:2 with xpdiode" if half else "1:1 with xpdiode"),
dev("xunit_ref", "unit_bias", "unit_bias", "vss", "vss", "sg13_hv_nmos", 22, 4, 1, "one 22 um finger, 3.3 % more current a um than 4.4 um"),
""]

sect("Binary-weighted sources")
out += [
"* Each bit is one finger of 4 um length and binary width, and bit 5 is two",
"* fingers of 70.4 um drawn apart about the centre line. Current per width",
"* rises with finger width, by 1.8 % at 8.8 um and 3.0 to 3.7 % from 17.6 um",
"* up against a 4.4 um finger, so the upper bits match xunit_ref and the",
"* lowest bits run a few percent light. The MSB step is then near 1.05 LSB.",
]
for i in range(6):
    n = 2 ** i
    ng = 2 if i == 5 else 1
    note = f"{n} unit" + ("s" if n > 1 else "") + (", two fingers apart" if ng == 2 else "")
    out.append(dev(f"xsource{i}", f"tail{i}", "unit_bias", "vss", "vss", "sg13_hv_nmos", 4.4 * n, 4, ng,
                   note, apart=ng > 1))
out.append(dev("xsource_half", "tail_half", "unit_bias", "vss", "vss", "sg13_hv_nmos", 2.2, 4, 1, "half unit, 2.4 % light"))
out.append("")

sect("Steering pairs")
out += [
"* Steering width in proportion to each bit's current holds all tails at one",
"* voltage, so the sources' output conductance adds no DNL.",
]
if half:
    out += [
"* The widths are the single DAC's at half the current. Bit 0 and the half",
"* step are at the 0.3 um minimum already, so halving them is not possible,",
"* and one ratio of width to current keeps every tail at one voltage.",
    ]
for i in range(6):
    n = 2 ** i
    for side in "pn":
        note = f"0.3 um a unit, one finger" if side == "p" else f"as xsteer_p{i}"
        out.append(dev(f"xsteer_{side}{i}", f"out_{side}", f"steer_{side}{i}", f"tail{i}", "vss", "sg13_hv_nmos", 0.3 * n, 0.45, 1, note))
out.append(dev("xsteer_p_half", "out_p", "steer_p_half", "tail_half", "vss", "sg13_hv_nmos", 0.3, 0.45, 1, "minimum"))
out.append(dev("xsteer_n_half", "out_n", "steer_n_half", "tail_half", "vss", "sg13_hv_nmos", 0.3, 0.45, 1, "minimum"))
out.append("")

sect("Level shifters and steering drivers")
out += [
"* A steering gate at 1.08 V leaves the sources near 0.1 V at -40 C, so every",
"* steering gate swings to vcc. xpull_p has its gate on vlogic and its source",
"* on the input, so it conducts while the input is low and no inverter is",
"* needed. The input buffer sinks its current.",
"*",
"* Each shifter output falls fast and rises slowly, so behind the drivers the",
"* steering gate that rises leads the one that falls and both sides conduct",
"* for a moment. A tail that collapsed between the two would kick unit_bias",
"* through the source overlap, and unit_bias takes tens of ns to recover.",
"*",
"* Bits 5 and 4 move most charge, and their steering gates are the largest.",
"* Their hold devices are sized apart. xhold_n, which raises shift_n when",
"* the input falls, is 1.2 um, so the p side lets go of its current sooner.",
"* In bit 5, xpull_p5 is 12 um against a 0.45 um xhold_p5, so shift5 falls",
"* sooner when trim5 falls.",
"*",
"* The pulls are twice the widths at which the shifters first switched",
"* cleanly, because the routed search leaves the DAC, the IF and the",
"* comparator's preamplifier about 2.2 ns from a code change to the next",
"* strobe. At ss, 2.25 V and 85 C the drawn DAC then moves the IF halfway",
"* 1.1 ns after a trim input, against 1.5 ns at the former widths, and",
"* three or four times the width gains nothing more.",
]
bits = ["0", "1", "2", "3", "4", "5", "_half"]
# bit: (pull width, pull fingers, xhold_p width, xhold_n width)
shift = {"4": (8, 1, 0.6, 1.2), "5": (12, 1, 0.45, 1.2)}
drive = {"3": (0.6, 1, 0.3, 1), "4": (1.2, 1, 0.6, 1), "5": (2.4, 1, 1.2, 1)}
hnote = {"4": "raises shift_n4 fast, still loses to xpull_n4", "5": "raises shift_n5 fast, still loses to xpull_n5"}
pnote = {"4": "ratio to xpull_p4 as in bit 0", "5": "ratio to xpull_p5 twice bit 0's, wins sooner"}
for b in bits:
    inp = "done" if b == "_half" else "trim" + b
    nw, nng, hpw, hnw = shift.get(b, (4, 1, 0.3, 0.3))
    rw, rng, fw, fng = drive.get(b, (0.3, 1, 0.3, 1))
    big = b in shift
    out.append(dev(f"xpull_n{b}", f"shift_n{b}", inp, "vss", "vss", "sg13_hv_nmos", nw, 0.45, nng,
                   "drives the larger driver gates" if big else "beats xhold at 1.08 V, -40 C"))
    out.append(dev(f"xpull_p{b}", f"shift{b}", "vlogic", inp, "vss", "sg13_hv_nmos", nw, 0.45, nng, f"as xpull_n{b}"))
    out.append(dev(f"xhold_n{b}", f"shift_n{b}", f"shift{b}", "vcc", "vcc", "sg13_hv_pmos", hnw, 0.4, 1,
                   hnote.get(b, "weak, loses to xpull")))
    out.append(dev(f"xhold_p{b}", f"shift{b}", f"shift_n{b}", "vcc", "vcc", "sg13_hv_pmos", hpw, 0.4, 1,
                   pnote.get(b, f"as xhold_n{b}")))
    rnote = "minimum" if rw == 0.3 else "scaled with the steering gate"
    out.append(dev(f"xrise_p{b}", f"steer_p{b}", f"shift_n{b}", "vsteer", "vcc", "sg13_hv_pmos", rw, 0.4, rng, rnote))
    out.append(dev(f"xfall_p{b}", f"steer_p{b}", f"shift_n{b}", "vss", "vss", "sg13_hv_nmos", fw, 0.45, fng, "minimum" if fw == 0.3 else "half of xrise"))
    out.append(dev(f"xrise_n{b}", f"steer_n{b}", f"shift{b}", "vsteer", "vcc", "sg13_hv_pmos", rw, 0.4, rng, f"as xrise_p{b}"))
    out.append(dev(f"xfall_n{b}", f"steer_n{b}", f"shift{b}", "vss", "vss", "sg13_hv_nmos", fw, 0.45, fng, f"as xfall_p{b}"))
    out.append("")

sect("Steering supply")
out += [
"* The rise drivers take vsteer, a low-passed vcc, so the steering gates that",
"* are on do not carry supply ripple to their tails. Each tail's wiring adds",
"* 25 to 36 fF that does not scale with the bit, so at mid-scale a rippling",
"* tail set moved 20 uV of 100 MHz ripple into the differential IF.",
"xrsteer       vcc        vsteer       vss       rppd      w=1u     l=9.6u    $ 2.5 kohm, 16 MHz with xcsteer",
"xcsteer       vsteer     vss          cap_cmim  w=52u    l=52u     $ 4 pF, holds vsteer within 25 mV as a steering gate rises",
]

out += ["", f".ends {cell}"]
print("\n".join(out).rstrip())
