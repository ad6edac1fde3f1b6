import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import characterise, liberty, spice
from char.measure import MeasureError, crossing, transition, value_at

ROOT = Path(__file__).resolve().parents[1]
INVERTER = "INV_X1"
C_ELEMENT = "TH22_X1"
C_INPUTS = ("A", "B")
SUPPLY = {"VDD": "vdd", "VSS": "vss"}
RUN_TIMEOUT_S = 900
SETTLED = 0.01              # of VDD, before each measured edge

# INV_X1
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
ENERGY_SLEW_NS, ENERGY_LOAD_PF = 0.0186, 0.3
ENERGY_RATIO = (0.98, 1.05)
FALL_ENERGY_SHARE = 0.05
LIBERTY_ENERGY_PJ = 1e-4

# TH22_X1 DELAY
# Two loads, the small capacitor and one near the end of the table. Below about 60 fF the NULL edge (output
# fall) is the slower one and above it the DATA edge. The sizing study moves that crossing, so a swapped table
# need only fail at one of the two loads.
C_ELEMENT_CAPACITORS_PF = (0.004, 0.28)
SIDE_RAMP_NS = 0.02
SIDE_RISE_NS = 0.2          # the side input moves while the output holds
SIDE_FALL_NS = 9.5
DATA_NS = 1.0
NULL_NS = 10.0              # the DATA edge at 0.3 pF settles to 1 % only after some 7 ns at ss
C_ELEMENT_STOP_NS = 13.0

# TH22_X1 HELD STATE
HOLD_CORNER = "ss"
HOLD_NS = 1000.0
PRESET_NS = 5.0
HOLD_RAMP_NS = 0.02
HOLD_STEP_NS = 0.5
HOLD_SHARE = 0.10
HOLD_SETTLE_NS = 10.0       # Z is judged after the feedthrough of the input edge has died down
HOLD_STAGE_SHARE = 0.01     # a TH22_X1 without its keeper drifts Z by 6 to 10 % of VDD in 1 us at ss
HOLD_CASES = [(0, {"A": 1, "B": 0}), (0, {"A": 0, "B": 1}), (1, {"A": 1, "B": 0}), (1, {"A": 0, "B": 1})]

# TH22_X1 ENERGY
# Beyond the load's C V^2 the output rise charges only Y's own capacitance (output drains, keeper gates, wire);
# Z falls and gives its charge to VSS. At the start widths that is about 7 fF against 300 fF, a ratio of 1.023 at
# tt and 1.024 at ss. The upper bound leaves room for three times as much after sizing and still fails a factor
# of 2 or the fall arc, which draws about 5 % of C V^2.
C_ELEMENT_ENERGY_RATIO = (0.98, 1.08)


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


def columns(path, names):
    table = spice.read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise OpinionError(f"{path}: no column {', '.join(missing)}")
    return [table[name] for name in names]


def characterisation(cell, corner):
    try:
        return json.loads((ROOT / "build/char" / cell / f"{corner.name}.json").read_text())
    except (OSError, ValueError) as error:
        raise OpinionError(f"no characterisation of {cell} at {corner.name}: {error}")


# DECKS
def instance(name, cell, ports, nets):
    unwired = [port for port in ports if port not in nets]
    if unwired:
        raise OpinionError(f"{cell}: no net for port {', '.join(unwired)} of the extracted netlist")
    return f"x{name} {' '.join(nets[port] for port in ports)} {cell}"


def pwl(first, steps, ramp):
    """Source from a starting level and (time in ns, level) steps, each reached after a ramp."""
    volts = lambda level: "{vdd}" if level else "0"
    points, level = [f"0 {volts(first)}"], first
    for moment, after in steps:
        points += [f"{moment:g}n {volts(level)}", f"{moment + ramp:g}n {volts(after)}"]
        level = after
    return f"pwl({' '.join(points)})"


def control(step, stop, data, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step / 10:g}n {stop:g}n 0 {step:g}n",
            f"wrdata {data} {' '.join(vectors)}", "quit", ".endc", ".end", ""]


def driven_deck(corner, netlist):
    ports = spice.subckt_ports(netlist, INVERTER)
    inverter = lambda name, a, y: instance(name, INVERTER, ports, dict(SUPPLY, A=a, Y=y))
    lines = [f"* {INVERTER} driven by {INVERTER} and {DRIVER_LOAD_PF * 1000:g} fF, loaded by four {INVERTER} inputs "
             f"and {EXTRA_LOAD_PF * 1000:g} fF",
             spice.header(corner), f'.include "{netlist}"',
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vsrc src 0 {pwl(0, [(0.1, 1), (3.1, 0)], DRIVER_RAMP_NS)}",
             inverter("driver", "src", "in"), inverter("dut", "in", "out")]
    lines += [inverter(f"load{k}", "out", f"open{k}") for k in range(4)]
    lines += [f"cdriver in 0 {DRIVER_LOAD_PF:g}p", f"cextra out 0 {EXTRA_LOAD_PF:g}p",
              ".option method=gear reltol=1e-5"]
    return "\n".join(lines + control(FINE_STEP_NS, 6.1, "driven.txt", ["v(in)", "v(out)"]))


def c_element_circuit(corner, netlists, title, dut, capacitor):
    """TH22_X1 with four INV_X1 inputs and a capacitor on its output."""
    element = spice.subckt_ports(netlists[C_ELEMENT], C_ELEMENT)
    inverter = spice.subckt_ports(netlists[INVERTER], INVERTER)
    lines = [title, spice.header(corner), f'.include "{netlists[INVERTER]}"', f'.include "{netlists[C_ELEMENT]}"',
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", instance("dut", C_ELEMENT, element, dict(SUPPLY, Y="out", **dut))]
    lines += [instance(f"load{k}", INVERTER, inverter, dict(SUPPLY, A="out", Y=f"open{k}")) for k in range(4)]
    return lines + [f"cextra out 0 {capacitor:g}p"]


def c_element_deck(corner, netlists, pin, capacitor, name):
    side = "B" if pin == "A" else "A"
    title = (f"* {C_ELEMENT} driven on {pin} by {C_ELEMENT}, {side} from a source, loaded by four {INVERTER} "
             f"inputs and {capacitor * 1000:g} fF")
    lines = c_element_circuit(corner, netlists, title, {pin: "in", side: "side"}, capacitor)
    element = spice.subckt_ports(netlists[C_ELEMENT], C_ELEMENT)
    lines += [f"vsrc src 0 {pwl(0, [(DATA_NS, 1), (NULL_NS, 0)], DRIVER_RAMP_NS)}",
              f"vside side 0 {pwl(0, [(SIDE_RISE_NS, 1), (SIDE_FALL_NS, 0)], SIDE_RAMP_NS)}",
              instance("driver", C_ELEMENT, element, dict(SUPPLY, A="src", B="src", Y="in")),
              ".option method=gear reltol=1e-5"]
    return "\n".join(lines + control(FINE_STEP_NS, C_ELEMENT_STOP_NS, f"{name}.txt", ["v(in)", "v(out)"]))


def hold_windows():
    """Input steps and (start, end, held level) windows in ns: preset both inputs to the held level, then
    move to the disagreeing vector and hold."""
    period = 2 * PRESET_NS + HOLD_NS
    steps, windows = {name: [] for name in C_INPUTS}, []
    for number, (held, vector) in enumerate(HOLD_CASES):
        start = number * period
        moved = start + PRESET_NS
        for name in steps:
            if number:
                steps[name].append((start, held))
            steps[name].append((moved, vector[name]))
        windows.append((moved, moved + HOLD_NS, held))
    return steps, windows, len(HOLD_CASES) * period


def hold_deck(corner, netlists):
    steps, _, stop = hold_windows()
    first = HOLD_CASES[0][0]
    lines = c_element_circuit(corner, netlists, f"* {C_ELEMENT} holding its output against disagreeing inputs",
                         {"A": "a", "B": "b"}, C_ELEMENT_CAPACITORS_PF[0])
    lines += [f"v{name.lower()} {name.lower()} 0 {pwl(first, steps[name], HOLD_RAMP_NS)}" for name in C_INPUTS]
    lines.append(".option method=gear")
    return "\n".join(lines + control(HOLD_STEP_NS, stop, "hold.txt", ["v(a)", "v(b)", "v(out)", "v(xdut.z)"]))


# DELAY
def compare_edge(corner, library, cell, pin, table, start, input_edge, output_edge, load, driver):
    """Prints the Liberty delay against the driven run and returns whether they agree, with the ratio that the
    table of the other output edge would give."""
    times, vin, vout = table
    vdd = corner.vdd
    rising_in, rising_out = input_edge == "rise", output_edge == "rise"
    before = value_at(times, vout, start)
    if abs(before - (0 if rising_out else vdd)) > SETTLED * vdd:
        raise OpinionError(f"{cell} at {corner.name}: output at {before:.4g} V before the input {pin} {input_edge}, "
                           f"not at the rail it leaves")
    slew = transition(times, vin, vdd, rising_in, start) * 1e9
    delay = (crossing(times, vout, vdd / 2, rising_out, start) - crossing(times, vin, vdd / 2, rising_in, start)) * 1e9
    other = "fall" if rising_out else "rise"
    table_delay = liberty.interpolate(liberty.lookup(library, cell, "Y", pin, f"cell_{output_edge}"), slew, load)
    swapped = liberty.interpolate(liberty.lookup(library, cell, "Y", pin, f"cell_{other}"), slew, load)
    print(f"  {corner.name}: input {pin} {input_edge}, slew {slew * 1000:.1f} ps from {driver}, "
          f"load {load * 1000:.1f} fF, cell_{other} would give {swapped / delay:.3f}")
    ok = within(f"{corner.name} cell_{output_edge} from {pin} (Liberty / driven run)", table_delay, delay, DELAY_RATIO)
    return ok, swapped / delay


def passes(ratio):
    return DELAY_RATIO[0] <= ratio <= DELAY_RATIO[1]


def delay_opinion(corner, netlist, library, folder):
    spice.run(driven_deck(corner, netlist), folder, "driven", RUN_TIMEOUT_S)
    table = columns(Path(folder) / "driven.txt", ["time", "v(in)", "v(out)"])
    load = 4 * liberty.pin_capacitance(library, INVERTER, "A") + EXTRA_LOAD_PF
    ok = True
    # the driver inverts, so the DUT input falls first
    for start, input_edge, output_edge in ((0.1e-9, "fall", "rise"), (3.1e-9, "rise", "fall")):
        agrees, swapped = compare_edge(corner, library, INVERTER, "A", table, start, input_edge, output_edge, load,
                                       "the real driver")
        if passes(swapped):
            other = "fall" if output_edge == "rise" else "rise"
            print(f"  FAIL {corner.name}: cell_{other} would pass too, so this point cannot tell the edges apart")
        ok &= agrees and not passes(swapped)
    return ok


def c_element_delay_opinion(corner, netlists, library, folder):
    inverters = 4 * liberty.pin_capacitance(library, INVERTER, "A")
    runs = {(pin, capacitor): f"driven_{pin}_{capacitor * 1000:g}fF"
            for pin in C_INPUTS for capacitor in C_ELEMENT_CAPACITORS_PF}

    # Runs go in parallel, each in its own folder, because spice.run rewrites .spiceinit in the folder it is given.
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(spice.run, c_element_deck(corner, netlists, pin, capacitor, name), Path(folder) / name,
                               name, RUN_TIMEOUT_S) for (pin, capacitor), name in runs.items()]
        for future in futures:
            future.result()
    tables = {run: columns(Path(folder) / name / f"{name}.txt", ["time", "v(in)", "v(out)"])
              for run, name in runs.items()}

    ok = True
    for pin in C_INPUTS:
        for start, edge in ((DATA_NS, "rise"), (NULL_NS, "fall")):
            swapped = []
            for capacitor in C_ELEMENT_CAPACITORS_PF:
                agrees, ratio = compare_edge(corner, library, C_ELEMENT, pin, tables[(pin, capacitor)], start * 1e-9,
                                             edge, edge, inverters + capacitor, f"a real {C_ELEMENT}")
                ok &= agrees
                swapped.append(ratio)
            if all(passes(ratio) for ratio in swapped):
                other = "fall" if edge == "rise" else "rise"
                print(f"  FAIL {corner.name}: cell_{other} from {pin} would pass too at both loads, so they cannot "
                      f"tell the edges apart")
                ok = False
    return ok


# HELD STATE
def hold_deviations(path, column, windows, vdd):
    """Worst distance of the column from its held rail in each (start, end, level) window, as a share of VDD."""
    times, values = columns(path, ["time", column])
    found = []
    for start, end, level in windows:
        if not times[0] <= start < end <= times[-1]:
            raise OpinionError(f"{path}: the window {start:.4g} to {end:.4g} s was not simulated")
        samples = [value_at(times, values, start), value_at(times, values, end)]
        samples += [value for moment, value in zip(times, values) if start < moment < end]
        found.append(max(abs(value - level * vdd) for value in samples) / vdd)
    return found


def hold_opinion(corner, netlists, folder):
    """Y and the inner node Z must both stay at their levels. Y alone hides a missing keeper, because Z
    drifts slowly and the output inverter squares it up; Z alone would be judged on the edge's feedthrough."""
    spice.run(hold_deck(corner, netlists), folder, "hold", RUN_TIMEOUT_S)
    _, windows, _ = hold_windows()
    seconds = [(start * 1e-9, end * 1e-9, level) for start, end, level in windows]
    stage = [(start + HOLD_SETTLE_NS * 1e-9, end, 1 - level) for start, end, level in seconds]
    path = Path(folder) / "hold.txt"
    found = {"Y": hold_deviations(path, "v(out)", seconds, corner.vdd),
             "Z": hold_deviations(path, "v(xdut.z)", stage, corner.vdd)}
    ok = True
    for node, deviations in found.items():
        for (held, vector), deviation in zip(HOLD_CASES, deviations):
            bound = HOLD_STAGE_SHARE if node == "Z" else HOLD_SHARE
            passed = deviation <= bound
            inputs = ", ".join(f"{name} = {level}" for name, level in vector.items())
            settle = f", from {HOLD_SETTLE_NS:g} ns on" if node == "Z" else ""
            print(f"  {'pass' if passed else 'FAIL'} {corner.name} {node} held for {HOLD_NS / 1000:g} us{settle} from "
                  f"Y = {held} with {inputs}: worst deviation {deviation * corner.vdd * 1000:.3g} mV, "
                  f"{deviation:.3%} of VDD (bound {bound:.0%})")
            ok &= passed
        print(f"  {corner.name}: worst deviation of the held {node} {max(deviations):.3%} of VDD")
    return ok


# CAPACITANCE AND ENERGY
def capacitance_opinion(corner, library):
    value = liberty.pin_capacitance(library, INVERTER, "A") * 1000
    return within(f"{corner.name} capacitance of A in fF (Liberty / hand)", value, HAND_CAPACITANCE_FF[corner.name],
                  CAPACITANCE_RATIO)


def internal_rise_energy(result, arc, i, j, vdd):
    """Supply energy of a rising arc in pJ, less the load's C V^2 and the leakage of the state after it over the
    characteriser's window."""
    after = dict(arc["side"], **{arc["pin"]: int(arc["input_edge"] == "rise")})
    leakage = [entry["power_pw"] for entry in result["leakage"] if entry["state"] == after and entry["output"] == 1]
    if len(leakage) != 1:
        raise OpinionError(f"{result.get('cell')}: {len(leakage)} leakage entries for the state after the rise "
                           f"from {arc['pin']}")
    slew, load = result["slews_ns"][i], result["loads_pf"][j]
    window = characterise.window_ns(slew, load)
    return arc["supply_energy_pj"][i][j] - load * vdd ** 2 - leakage[0] * window * 1e-9


def energy_opinion(corner, result, library, cell, pin, bounds, fall_share=None):
    try:
        i, j = result["slews_ns"].index(ENERGY_SLEW_NS), result["loads_pf"].index(ENERGY_LOAD_PF)
    except ValueError:
        raise OpinionError(f"{cell} at {corner.name}: no grid point at {ENERGY_SLEW_NS:g} ns and {ENERGY_LOAD_PF:g} pF")
    slew, load = result["slews_ns"][i], result["loads_pf"][j]
    arcs = {}
    for arc in result["arcs"]:
        if arc["pin"] == pin:
            arcs.setdefault(arc["output_edge"], []).append(arc)
    if sorted(arcs) != ["fall", "rise"] or any(len(found) != 1 for found in arcs.values()):
        raise OpinionError(f"{cell} at {corner.name}: the characterisation has no single rise and fall arc from {pin}")
    rise, fall = arcs["rise"][0], arcs["fall"][0]
    cv2 = load * corner.vdd ** 2
    print(f"  {corner.name}: slew {slew * 1000:g} ps, load {load * 1000:g} fF, C V^2 {cv2:.5g} pJ")
    ok = within(f"{corner.name} supply energy of the output rise from {pin} in pJ (characteriser / C V^2)",
                rise["supply_energy_pj"][i][j], cv2, bounds)
    if fall_share is not None:
        ok &= within(f"{corner.name} supply energy of the output fall from {pin} in pJ (characteriser / C V^2)",
                     fall["supply_energy_pj"][i][j], cv2, (-fall_share, fall_share))
    written = liberty.interpolate(liberty.lookup(library, cell, "Y", pin, "rise_power"), slew, load)
    expected = internal_rise_energy(result, rise, i, j, corner.vdd)
    same = abs(written - expected) <= LIBERTY_ENERGY_PJ
    print(f"  {'pass' if same else 'FAIL'} {corner.name} rise_power from {pin} in Liberty {written:.5g} pJ, the "
          f"supply energy less C V^2 and leakage {expected:.5g} pJ")
    return ok and same


def main(argv=None):
    ok = True
    try:
        netlists = {cell: (ROOT / "build/extracted" / f"{cell}.spice").resolve() for cell in (INVERTER, C_ELEMENT)}
        corners = spice.load_corners()
        if HOLD_CORNER not in {corner.name for corner in corners}:
            raise OpinionError(f"no {HOLD_CORNER} corner for the held-state check")
        for corner in corners:
            library = liberty.read(ROOT / "build/lib" / f"{corner.library_name}.lib")
            folder = ROOT / "build/second_opinion" / corner.name

            # INV_X1
            result = characterisation(INVERTER, corner)
            print(f"second opinions on {INVERTER} at {corner.name}")
            ok &= delay_opinion(corner, netlists[INVERTER], library, folder / INVERTER)
            ok &= capacitance_opinion(corner, library)
            ok &= energy_opinion(corner, result, library, INVERTER, "A", ENERGY_RATIO, FALL_ENERGY_SHARE)

            # TH22_X1
            result = characterisation(C_ELEMENT, corner)
            print(f"second opinions on {C_ELEMENT} at {corner.name}")
            ok &= c_element_delay_opinion(corner, netlists, library, folder / C_ELEMENT)
            if corner.name == HOLD_CORNER:
                ok &= hold_opinion(corner, netlists, folder / C_ELEMENT)
            for pin in C_INPUTS:
                ok &= energy_opinion(corner, result, library, C_ELEMENT, pin, C_ELEMENT_ENERGY_RATIO)
    except (OpinionError, MeasureError, liberty.LibertyError, spice.SpiceError) as error:
        print(f"second_opinion: {error}", file=sys.stderr)
        return 1
    print("second opinions: " + ("all agree" if ok else "DISAGREE"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
