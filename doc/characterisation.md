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

The grid is 5 input slews by 5 loads taken from the kit's 7 x 7 index values. The input is a straight ramp from
an ideal source, whose 20 to 80 % time is the index slew, and the load is a capacitor. One transient per grid
point raises the input and, one window later, lowers it. The window is the ramp plus 1 ns plus 40 ns per pF of
load, and each window must end with the output within 1 % of a rail, so a slow cell fails the run instead of
giving a short delay. The largest time step follows the slower of the ramp and the output edge (4 ns per pF),
one fiftieth of it, between 0.2 and 20 ps. One ngspice run covers the five loads of one slew.

| Figure | Definition |
| --- | --- |
| delay | input 50 % to output 50 % |
| transition | output 20 to 80 %, with `slew_derate_from_library` 1 |
| pin capacitance | charge from the input source over the whole window, over VDD; `capacitance` is the mean over the grid, the ranges its extremes |
| internal energy | energy from VDD over the window, less the leakage of the final state and, for an output rise, the load's C V² |
| leakage | power from every source at the operating point of each input state, the input's gate current included |

The energy definition is the one that signoff's arcs check uses. At small loads and fast inputs the energy of an
output fall is slightly negative (down to -0.55 fJ at tt), because the rising input pushes charge into VDD
through the PMOS gate capacitance. The same charge is drawn again on the input fall, so the sum of rise and fall
is the energy of a cycle beyond C V².

The output edge of an arc is found from the cell function, not assumed from the pin (design review R8). For each
input and edge the characteriser lists the side states that let the input move the output. Where there is
more than one, each is simulated at two grid points (the fastest and the slowest corner of the grid), and the
whole grid is then measured in the slowest. INV_X1 has one side state.

## Run time

`make bench-char` runs the characteriser for each cell, alone per corner and for both corners together, once on
all cores and once under `taskset -c 0,1` with two workers. It is a benchmark and not a timed test. On the
8-core machine of this issue it printed:

| Cell | Corner | 8 cores (s) | 2 cores (s) |
| --- | --- | --- | --- |
| INV_X1 | tt | 1.1 | 2.2 |
| INV_X1 | ss | 1.2 | 2.2 |
| INV_X1 | both | 1.6 | 2.7 |
