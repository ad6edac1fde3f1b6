import json
import sys
from pathlib import Path

from char import liberty, spice
from char.measure import MeasureError, crossing, transition

ROOT = Path(__file__).resolve().parents[1]
CELL = "INV_X1"

# Plain hand estimate of the input capacitance in fF, worked out in doc/inv_x1.md. It takes the whole
# gate oxide charge and a Miller factor of 2, so it is an upper bound.
HAND_CAPACITANCE_FF = {"tt": 3.75, "ss": 3.65}
CAPACITANCE_RATIO = (0.70, 1.00)

# Real driver and FO4 plus a capacitor, at a step ten times finer than the characteriser's
DRIVER_RAMP_NS = 0.031
EXTRA_LOAD_PF = 0.096
DRIVER_LOAD_PF = 0.01       # slows the driven input into the table's range
FINE_STEP_NS = 0.0001
DELAY_RATIO = (0.95, 1.05)

# Output rise at the largest load: the supply gives the load's C V^2 and a little more
ENERGY_POINT = (0, 4)
ENERGY_RATIO = (0.98, 1.05)
FALL_ENERGY_SHARE = 0.05
LIBERTY_ENERGY_PJ = 1e-4


class OpinionError(Exception):
    pass


def within(name, value, reference, bounds):
    """One comparison line; True when value / reference lies within bounds, ends included."""
    if reference <= 0:
        raise OpinionError(f"{name}: reference {reference:g} is not positive")
    ratio = value / reference
    ok = bounds[0] <= ratio <= bounds[1]
    print(f"  {'pass' if ok else 'FAIL'} {name}: {value:.5g} against {reference:.5g}, "
          f"ratio {ratio:.3f} (bounds {bounds[0]:g} to {bounds[1]:g})")
    return ok


def driven_deck(corner, netlist):
    ports = spice.subckt_ports(netlist, CELL)
    pins = {"A": None, "Y": None, "VDD": "vdd", "VSS": "vss"}

    def instance(name, a, y):
        nets = dict(pins, A=a, Y=y)
        return f"x{name} {' '.join(nets[p] for p in ports)} {CELL}"

    ramp = DRIVER_RAMP_NS
    lines = [f"* {CELL} driven by {CELL} and {DRIVER_LOAD_PF * 1000:g} fF, loaded by four {CELL} inputs and {EXTRA_LOAD_PF * 1000:g} fF",
             spice.header(corner), f'.include "{netlist}"',
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vsrc src 0 pwl(0 0 0.1n 0 {0.1 + ramp:g}n {{vdd}} 3.1n {{vdd}} {3.1 + ramp:g}n 0)",
             instance("driver", "src", "in"), instance("dut", "in", "out")]
    lines += [instance(f"load{k}", "out", f"open{k}") for k in range(4)]
    lines += [f"cdriver in 0 {DRIVER_LOAD_PF:g}p", f"cextra out 0 {EXTRA_LOAD_PF:g}p", ".option method=gear reltol=1e-5",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {FINE_STEP_NS / 10:g}n 6.1n 0 {FINE_STEP_NS:g}n", "wrdata driven.txt v(in) v(out)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def delay_opinion(corner, netlist, library, folder):
    spice.run(driven_deck(corner, netlist), folder, "driven")
    table = spice.read_table(Path(folder) / "driven.txt")
    times, vin, vout = table["time"], table["v(in)"], table["v(out)"]
    vdd = corner.vdd
    load = 4 * liberty.pin_capacitance(library, CELL, "A") + EXTRA_LOAD_PF
    ok = True
    # the driver inverts, so the DUT input falls first
    for start, input_edge in ((0.1e-9, "fall"), (3.1e-9, "rise")):
        rising_in = input_edge == "rise"
        output_edge = "fall" if rising_in else "rise"
        slew = transition(times, vin, vdd, rising_in, start) * 1e9
        delay = (crossing(times, vout, vdd / 2, not rising_in, start)
                 - crossing(times, vin, vdd / 2, rising_in, start)) * 1e9
        other = "rise" if output_edge == "fall" else "fall"
        table_delay = liberty.interpolate(liberty.lookup(library, CELL, "Y", "A", f"cell_{output_edge}"), slew, load)
        swapped = liberty.interpolate(liberty.lookup(library, CELL, "Y", "A", f"cell_{other}"), slew, load)
        print(f"  {corner.name}: input {input_edge}, slew {slew * 1000:.1f} ps from the real driver, "
              f"load {load * 1000:.1f} fF")
        ok &= within(f"{corner.name} cell_{output_edge} (Liberty / driven run)", table_delay, delay, DELAY_RATIO)
        if DELAY_RATIO[0] <= swapped / delay <= DELAY_RATIO[1]:
            print(f"  FAIL {corner.name}: cell_{other} would pass too, so this point cannot tell the edges apart")
            ok = False
    return ok


def capacitance_opinion(corner, library):
    value = liberty.pin_capacitance(library, CELL, "A") * 1000
    return within(f"{corner.name} capacitance of A in fF (Liberty / hand)", value, HAND_CAPACITANCE_FF[corner.name],
                  CAPACITANCE_RATIO)


def energy_opinion(corner, result, library):
    i, j = ENERGY_POINT
    slew, load = result["slews_ns"][i], result["loads_pf"][j]
    arcs = {arc["output_edge"]: arc for arc in result["arcs"] if arc["pin"] == "A"}
    if set(arcs) != {"rise", "fall"}:
        raise OpinionError(f"{CELL} at {corner.name}: the characterisation lacks an arc from A")
    cv2 = load * corner.vdd ** 2
    rise, fall = arcs["rise"]["supply_energy_pj"][i][j], arcs["fall"]["supply_energy_pj"][i][j]
    print(f"  {corner.name}: slew {slew * 1000:g} ps, load {load * 1000:g} fF, C V^2 {cv2:.5g} pJ")
    ok = within(f"{corner.name} supply energy of the output rise in pJ (characteriser / C V^2)", rise, cv2,
                ENERGY_RATIO)
    ok &= within(f"{corner.name} supply energy of the output fall in pJ (characteriser / C V^2)", fall, cv2,
                 (-FALL_ENERGY_SHARE, FALL_ENERGY_SHARE))
    written = liberty.interpolate(liberty.lookup(library, CELL, "Y", "A", "rise_power"), slew, load)
    expected = arcs["rise"]["energy_pj"][i][j]
    same = abs(written - expected) <= LIBERTY_ENERGY_PJ
    print(f"  {'pass' if same else 'FAIL'} {corner.name} rise_power in Liberty {written:.5g} pJ, the supply energy "
          f"less C V^2 and leakage {expected:.5g} pJ")
    return ok and same


def main(argv=None):
    ok = True
    try:
        netlist = (ROOT / "build/extracted" / f"{CELL}.spice").resolve()
        for corner in spice.load_corners():
            library = liberty.read(ROOT / "build/lib" / f"{corner.library_name}.lib")
            try:
                result = json.loads((ROOT / "build/char" / CELL / f"{corner.name}.json").read_text())
            except (OSError, ValueError) as error:
                raise OpinionError(f"no characterisation of {CELL} at {corner.name}: {error}")
            print(f"second opinions on {CELL} at {corner.name}")
            ok &= delay_opinion(corner, netlist, library, ROOT / "build/second_opinion" / corner.name)
            ok &= capacitance_opinion(corner, library)
            ok &= energy_opinion(corner, result, library)
    except (OpinionError, MeasureError, liberty.LibertyError, spice.SpiceError) as error:
        print(f"second_opinion: {error}", file=sys.stderr)
        return 1
    print("second opinions: " + ("all agree" if ok else "DISAGREE"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
