# Characterisation

The characteriser (`char/`) simulates the netlist that `signoff extract` writes for each logic cell, which is the
netlist that signoff's arcs check simulates again. It loads the kit's corner libraries in the same way as
signoff (MOS, resistor, capacitor, HBT and diode sections of the corner) and runs ngspice with one thread and
`seed=1`. Jobs run on as many workers as `nproc` gives, each in its own folder under `build/char/run/`.

`make` runs the whole chain after the layouts:

| Step | Command | Output |
| --- | --- | --- |
| extract | `signoff extract signoff/ember_thresh.toml CELL ...` | `build/extracted/CELL.spice` |
| characterise | `python -m char.characterise CELL ...` | `build/char/CELL/CORNER.json` |
| Liberty | `python -m char.liberty` | `build/lib/ember_thresh_CORNER.lib` |
| specify | `python -m char.verilog` | `build/verilog/CELL.v` |
| datasheets | `python -m char.datasheet` | `build/datasheets/CELL.md` |

`make views` copies the LEF, Liberty, Verilog and datasheets into the committed folders. `[[rebuilt]]` in the
sign-off configuration compares the committed LEF, Liberty and Verilog with a fresh build, and the CI rebuild
step compares the datasheets.

## Measurements

The grid is 8 input slews by 9 loads: the kit's seven index values on each axis (slews 18.6, 96.6, 174, 329.4,
640.8, 1263 and 2507.4 ps, loads 1, 23.4, 39, 64.8, 108, 180 and 300 fF) with a slew of 50 ps and loads of 4 and 11
fF added. Below about 40 fF the delay rises steeply and concavely with load, and at loads of a few fF the output
transition bends with the input slew, so a straight line between the kit's points alone runs well below the
transistors' curve there and the table reads short. The input is a straight ramp from an ideal source, whose 20 to 80 % time is the index
slew, and the load is a capacitor. Every arc and grid point is its own transient. The inputs start at a preset
vector that forces the output level the arc starts from, move together to the arc's start state at 0.05 ns (a 20 ps
ramp), and the measured input ramps at 0.3 ns. The window after that edge is the ramp plus 1 ns plus 40 ns per pF
of load. The output must sit within 1 % of its starting rail at the edge and within 1 % of the other rail at the
end of the window, so a slow cell or a lost state fails the run instead of giving a short delay. The largest time
step is one fiftieth of the slower of the ramp and the output edge (4 ns per pF), between 0.2 and 2 ps. One ngspice
run covers the nine loads of one slew.

The preset vector sets a state-holding gate with the most inputs high and resets it with the fewest. Every input
that moves to the start state then moves away from the preset, so for a positive set function no vector on the
way sets or resets the gate against the stored level. `tests/test_char.py` walks every arc of TH22, TH22N,
TH23, TH24COMP and TH22R through all vectors between preset and start state. A combinational cell starts at its
start state.

| Figure | Definition |
| --- | --- |
| delay | input 50 % to output 50 % |
| transition | output 20 to 80 %, with `slew_derate_from_library` 1 |
| pin capacitance | charge from the input source over the window, over VDD; `capacitance` is the mean over the grid of both edges, the ranges their extremes |
| internal energy | energy from VDD over the window, less the leakage of the final state and, for an output rise, the load's C V² |
| leakage | power from every source at the operating point of each stable state, the input's gate current included |

The energy definition is the one that signoff's arcs check uses. At small loads and fast inputs the energy of an
output fall is slightly negative, because the rising input pushes charge into VDD through the PMOS gate
capacitance. The same charge is drawn again on the input fall, so the sum of rise and fall is the energy of a
cycle beyond C V². Input edges that leave the output still are not measured, so an input pin has no
internal_power of its own (`plan:views:input_energy`).

The output edge of an arc is found from the cell function, not assumed from the pin (design review R8). For each
input and edge the characteriser lists the side states, with the stored level, that let the input move the
output: a DATA arc starts from NULL with the other inputs at a level that lets the input fire, a NULL arc from
DATA. Where there is more than one side state, each is simulated at two grid points (the fastest and the slowest
corner of the grid), their delays are summed, and the whole grid is then measured in the slowest. TH23_X1's
A-rise arc, for example, has the side states B1 C0 and B0 C1. INV_X1, BUF_X2, TH22_X1 and TH22N_X1 have one
side state for each arc.

## Between grid points

OpenSTA reads a table bilinearly, so the Liberty must hold between its points as well as on them.
`make interpolation` (`char/interpolation.py`), a CI step after the rebuild, simulates every arc of every logic
cell at both corners at the centre of each cell of its grid (7 x 8 points) and at the cell's stated load with
INV_X1's FO4 slews, under the Liberty's own conditions as above. It compares the delay and the transition with the
table read as OpenSTA reads it, and every point must lie within 5 % or 2 ps of the transistors. Where an input
edge has more than one side state, the slowest of them at each point is compared. Every point is written to
`build/interpolation/points.csv`, and the run prints the point nearest its bound in each table and every miss.

The largest errors of the build of 25 December 2026 (`make interpolation`), signed as Liberty against
transistors:

| Cell | Points a corner | Delay tt | Delay ss | Transition tt | Transition ss |
| --- | --- | --- | --- | --- | --- |
| INV_X1 | 114 | -3.8 % | -3.8 % | +3.0 % | +3.2 % |
| BUF_X2 | 114 | -1.9 % | -2.0 % | -1.7 % | -1.9 % |
| TH22_X1 | 228 | -1.7 % | -1.7 % | -1.7 % | -1.4 % |
| TH22N_X1 | 228 | -1.5 % | -1.5 % | +0.9 % | +0.9 % |

At the stated loads every figure agrees within 0.1 %, but for INV_X1's output transition (1.4 % at tt and
1.0 % at ss).

## State-holding gates

A state-holding gate gets a statetable over every input vector. Set vectors give IQ the output's set level,
reset vectors its reset level (every input low, or RESET_B low), and every other vector holds (`N`). IQ is the
output pin's own level, so TH22N_X1's set rows give `L`; the output pin has `function : "IQ"` and
`internal_node : "IQ"`. `thresh function` gives the set and reset vectors from the cell description, and the
writer refuses a vector that both sets and resets. The timing groups have no `when`, because each arc is
measured in its slowest side state.

There is one `leakage_power` for each stable state, that is each input vector with each output level the
statetable lets it hold (six for a two-input C-element), with the output pin in its `when` as the kit's latches
have it. An operating point of a held state must be steered to the stored side of the loop. A nodeset on the
output alone is not enough for an inverted gate, whose output lies outside the loop of Z and FB, so the
characteriser sets the output and both loop nodes (`xdut.z`, and `xdut.fb` where the gate is inverted) to the
stored levels, and fails the run if the output settles anywhere else.

## Stated loads

Each logic cell states a load in `cells/library.toml`, as `N CELL.PIN` terms and a wire in fF joined by `+`. The
specify delays (tt) and the datasheet's first table are taken at that load, with each input driven at the FO4
slew of INV_X1 of the same edge. An inverter at four of its own inputs is therefore at its FO4 point.

| Cell | Stated load |
| --- | --- |
| INV_X1 | 4 INV_X1.A |
| TH22_X1 | 4 INV_X1.A |
| TH22N_X1 | 8 TH22_X1.B + 10 fF, the Ko load until TH22R_X1 exists |

## Run time

`make bench-char` runs the characteriser for each cell, alone per corner and for both corners together, once on
all cores and once under `taskset -c 0,1` with two workers. It is a benchmark and not a timed test. Run on the
build of 25 December 2026 (8 x 9 grid), on the 8-core machine, it printed:

| Cell | Corner | 8 cores (s) | 2 cores (s) |
| --- | --- | --- | --- |
| INV_X1 | tt | 4.5 | 10.5 |
| INV_X1 | ss | 4.4 | 12.8 |
| INV_X1 | both | 8.7 | 26.1 |
| BUF_X2 | tt | 7.8 | 20.6 |
| BUF_X2 | ss | 6.9 | 17.1 |
| BUF_X2 | both | 13.7 | 47.5 |
| TH22_X1 | tt | 25.6 | 80.6 |
| TH22_X1 | ss | 30.1 | 87.0 |
| TH22_X1 | both | 46.4 | 145.2 |
| TH22N_X1 | tt | 26.7 | 85.5 |
| TH22N_X1 | ss | 25.4 | 103.9 |
| TH22N_X1 | both | 62.6 | 186.2 |

On the same build `make interpolation` took 87 s on all cores and 268 s under `taskset -c 0,1` with two workers,
so the two together take 218 s on 8 cores and 673 s on 2, over the plan's 10 minutes for extraction and
characterisation on 2 cores.
