# Irva

Internal-power, Reachability, Vectors, Arcs: Liberty for IHP SG13G2 standard cells
from their transistor netlists alone. Irva reads a cell's CDL, SPICE or
Magic-extracted netlist, finds its function, its timing arcs with their
`timing_sense` and the side-input states (`when`) that sensitise them, and its
leakage states; it then characterises every arc with ngspice on the kit's PSP
models and writes Liberty that OpenSTA and Yosys read.

## Set up and run

On a fresh machine with the kit and the EDA tools installed (see *Needs*):

    make        # makes .venv if missing, writes the sample libraries into build/
    make test   # the tests, including every sign-off check

`.ci/run` runs `make test` in its phases (install, the Liberty files, the device
tables, the tests), prints the wall time of each, and ends with `UNMET.md`: every
figure the project does not meet yet and every item of the specification not built yet
(the items are the tests of `tests/test_specification.py`). Each row names a test that
measures it and is expected to fail, strictly, through that row alone; nothing is
skipped (a skip fails the run), and `tests/test_unmet.py` holds the list to these rules:
only a listed test's assertion is its expected failure (a crash, a missing tool or file,
a failed set-up fail the run), and a list that is missing or holds a row that does not
parse ends the run. Accuracy gates are never rows: they fail the run when missed.
No step and no check runs a tool under a limit in seconds; a tool that hangs is ended by
CI's own limit.
`make release` is refused while `UNMET.md` holds a row. On a clean clone of 409608a
with 2 cores (`taskset -c 2,3`) and an empty `HOME`, `HOME=$(mktemp -d) bash .ci/run`
took 6484 s, past the 60 minutes CI is allowed (install 38 s, the Liberty files 2852 s, the device tables 1080 s on the
grid that reaches 0.4 V past either rail, the tests 2512 s in two pytest processes),
with the solver check's runs on other cores beside it: 1996 passed, 33 expected to fail
through their rows, and 2 failed: `test_leakage_runs_before_any_transient` (the engine
had kept ngspice's steps as they were at import, so a stand-in for one was not called)
and `test_ranking.py::test_committed_report_is_current` (the leakage ranking on the
wider tables); d5f1218 fixes both. `make test` on a clean clone of d5f1218, with the
409608a run's `build/` copied in (the libraries' sources differ from it in
characterize.py's choice of engine alone), on 8 workers: 1999 passed, 33 expected to
fail, exit 0 (854 s). The full `.ci/run` was not run again on d5f1218 or later. At
45df813, with the other six cores idle, it passed in 7019 s (install 50 s, the Liberty
files 3609 s, the device tables 688 s on the grid of 0.2 V past either rail, the tests
2672 s; 1946 passed, 34 expected to fail), past the 60 minutes CI is allowed; the
machine is slower than the one of the earlier runs (a221oi_1 alone, whose
characterisation had not changed since b95653c, 1670 s and 1734 CPU-s against 426 s
there; `sum(range(10**8))` 3.3 s on one of its cores).
Earlier runs, on the earlier machine: 2792 s at b95653c (the Liberty files 1084 s, the
tests 1391 s in one process, before the corner sample existed), 3746 s at 4dd3f76 (the Liberty files one at a time), 3283 s at
63b4eb2, 3469 s at f1606d0. The Liberty files' share is the characterisation itself,
a221oi_1 the longest (see above), and the interpolation check's ngspice runs at unseen
points are the longest of the tests.

`make` writes:

| file | what |
|---|---|
| `build/cells/<cell>__tt_1p20V_25C.lib` | one library per cell, from the kit's CDL (or `tests/cases/` for the project's own cells) |
| `build/every/<library>` | every cell of a library merged, before the kit's tables judge them; beside it `<library>.left_out.txt`, the cells left out with the figures that missed |
| `build/irva_tt_1p20V_25C.lib` | the merged library (mos_tt, 1.20 V, 25 C), the proving set: sg13g2_a21oi_1, o21ai_1, a221oi_1, xor2_1, mux2_1, nand3_1, nor4_1, buf_8, inv_1, nand2_1, and irva_maj3 (`tests/cases/maj3.cdl`, majority of three) |
| `build/extracted/sg13g2_a21oi_1.pex.spice` | a21oi_1 extracted from the kit's GDS by Magic (C to substrate, `cthresh 0`) after Netgen LVS against the CDL |
| `build/irva_extracted_tt_1p20V_25C.lib` | the library characterised from that extracted netlist |
| `build/irva_dev_tt_1p20V_25C.lib` | four cells of the development set, one per rule they need (the Makefile's `CI_DEV_CELLS`): and4_2, whose hidden power needs the slow-node rule, mux2_2, one of whose points stops in its first try, nand2b_1, whose input stage's energy is its pin's, not its arcs' (see *How the numbers are made*), and nor2b_2, with nand2b_1 the design power check's stage_pair |
| `build/irva_arcless_tt_1p20V_25C.lib` | one cell of each kind without logic arcs (the Makefile's `CI_ARCLESS_CELLS`): tiehi, antennanp, decap_4, fill_1, sighold (see *Cells without logic arcs* under *How the numbers are made*); accept judges them as it does the others and at this tree leaves antennanp out, on its leakage and pin power against the kit's (see the table under *Cells without logic arcs*); `build/every/` holds all five |
| `build/irva_tt_1p20V_74p85C_leakage.lib`, `build/irva_tt_1p20V_99p85C_leakage.lib` | the proving set at 348 K and 373 K: `leakage_power` per state only (`irva characterize --scope leakage`); their timing is not characterised yet |
| `build/irva_sample_<condition>.lib` | the corner sample (inv_1, nand2_1, a21oi_1, buf_8) at each of the seven other conditions of spec.toml's `[conditions]` (tt 1.50 V 25 C, ss 1.08 and 1.35 V 125 C, ff 1.32 and 1.65 V −40 C, sf and fs 1.20 V 25 C), each judged by accept against the kit's library of its condition; sf and fs, where the kit ships none, written whole |
| `build/devices/*.npz` | the device tables of every geometry of the proving set (a cache, keyed by the hash of the deck that built them and of the model files it reads) |

Each library (the merged one, the extracted one, the development set's) is written in
two steps: every cell merged into `build/every/`, then `python -m irva.signoff.accept`
judges each kit cell by the shipped comparison against spec.toml's `[shipped.plain]` (or
`[shipped.extracted]`) bounds, each cell on its own: the median |ours / kit − 1| of each
arc class over its points and of each delay and slew table alone, leakage over its
states, every kit group paired with one of ours with the kit's `timing_sense`. A cell that
misses any of them is left out of the library written, the rest written byte for byte,
and `tests/test_accept.py::test_every_cell_is_in_its_library` fails for it until it is
listed in `UNMET.md` by name with the figure that missed. A comparison that crashes on a
cell (anything but the comparison's own refusal of it, or an unreadable `when`) ends
the step with exit status 2 and an error naming the cell; the library an earlier run
wrote is kept. A cell the kit does not ship
(irva_maj3) has no table to compare with and is written; the list says so. The other
accuracy gates (the worst error at unseen points, timed paths, the independent check)
are tests over the written library and fail CI when missed. At this commit no cell is
left out of any of the three.

`make samples` copies the merged libraries to `samples/`, where the committed
copies live.

`make kit` (not part of `make` or `make test`; `IRVA_JOBS=2 make -j4 kit` runs four
cells at a time, each on a pool of 2) characterises the Makefile's `DEV_CELLS`, the
development set (32 combinational kit cells nobody tuned Irva to), the proving set's
kit cells and `ARCLESS_CELLS`, the kit's ten cells without logic arcs (see *The cells
without logic arcs*), by the same per-cell rule; a cell whose characterisation fails is
left out, not the end of the run. Then `python -m irva.signoff.kit_report` judges each of
the 52 (each on what it carries: a cell without arcs on no arc class the kit does not
ship for it):
whether its characterisation failed in this run, read from the cells' make log
(`build/kit_cells.log`: a cell's `irva: error:` line, else make's failure line of its
rule) and the exit status beside it (`build/kit_cells.status`; a failure outside every
cell's rule, or a non-zero status the log names no rule for, fails every cell, and a log
that is missing or unreadable is an error, since nothing could then say a Liberty found
is this run's), its `cell.json` (missing, unreadable or lacking a field: the cell fails), OpenSTA's read
of its Liberty, the shipped comparison's medians per class against `[shipped.plain]` (and,
reported without a bound, its pin capacitance's),
and the independent check at spec.toml's points (run once over every cell, in
`build/runs/kit_independent`). It writes `reports/kit_tt.txt` (per cell: CPU and wall
seconds, ngspice sessions, table points, medians against the kit, the independent
check's worst error per entry type, retries and slow-node cases, and the verdict with
the figure that missed) and `build/irva_kit_tt_1p20V_25C.lib`, the cells that pass;
irva_maj3, which the kit has no tables for, is not in it. The exit status is non-zero
when a cell is left out. In the shipped comparison a kit group pairs with the group of
ours that stands for the same side-input states (those its `when` admits in which the
arc switches the output, or for hidden power switches none): the kit writes a21o_2's
A1→X, which one state sensitises, both with `when "!B1"` and without, and nand3b_1's
hidden power of A_N as one group over its three still states; a kit group no group of
ours stands for the same states as is an error naming it. Where our index lacks the
kit's points, ours is interpolated linearly at the kit's points inside it: the kit
writes nor2_2 on the x1 cells' loads, Irva on its derived drive's, x2
(`reports/drive_scale.txt`).

At 97fd1fd (`IRVA_JOBS=2 make -j3 kit`, `reports/kit_tt.txt`) all 42 cells
characterised; 41 are in the kit library, OpenSTA-clean and within every shipped bound,
and every entry of all 42 agrees with the independent check (6415 values, 597 ngspice runs; the input stages
of mux2, nand2b, nand3b and nor2b within 0.05 % of 2 %; worst hidden power 0.25 %,
and4_2's slow node). Yosys maps cmp4 with the kit library and proves it. Delay medians
against the kit run from 1.2 % (or2_1) to 8.1 % (inv_16), slew from 0.9 % to 6.7 %,
power from 1.6 % (dlygate4sd3_1) to 36.2 % (nor3_2), leakage from 1.7 % to 6.2 %. One is
left out, on the internal power of its arcs (`UNMET.md`): nor4_2, 41.0 % against the 40 %
bound, its rise and fall split otherwise than the kit's (see *Internal power as OpenSTA
adds it up*). nand2b_1, left out before at 53.7 %, is in at 11.4 %; nand3b_1 went from
35.6 to 13.7 %, nor2b_2 from 33.4 to 21.1 %, mux2_1 from 37.4 to 4.3 %. One point of
mux2_2 needed a retry; and4_2's A falling with B and D low, C high needed the slow-node
rule at all seven slews.

## Command line

    irva arcs NETLIST --cell NAME [--json]      # function, arcs, when, leakage states; no simulation
                                                # (a cell without logic arcs: its kind and its pins)
    irva characterize NETLIST --cell NAME [--corner tt] [--vdd 1.20] [--temp 25] [--area UM2] --out DIR
                                                # writes DIR/NAME__tt_1p20V_25C.lib; the area comes
                                                # from the kit's LEF unless given
                 [--scope leakage]              # leakage_power per state only (no transient)
                 [--index refined|kit]          # refined (default): index points added where bilinear
                                                # interpolation misses ngspice; kit: the kit's 7x7 grid alone
                 [--engine ngspice|solver]      # ngspice (default), or Irva's own solver on the device
                 [--devices build/devices]      # tables (built there if missing; 25 C, up to 1.20 V)
    irva merge FILE... --out LIB                # one library from per-cell files of one corner
    irva devices [NETLIST] --cell NAME... [--corner tt] [--vdd 1.20] [--temp 25 74.85 99.85] [--cache build/devices]
                                                # device tables of every geometry of the cells, on a
                                                # grid from 0.4 V below 0 to 0.4 V past the supply
                                                # (a pmos's mirrored); a cached table is not built again
    irva leakage NETLIST --cell NAME [--corner tt] [--vdd 1.20] [--temp T] [--engine ngspice|solver] [--json]
                                                # leakage_power per state (pW, with its `when`) and the mean
    irva extract CELL --out DIR                 # Magic extraction + Netgen LVS of a kit cell

Conditions: `--corner` names the MOS section of `cornerMOSlv.lib` (tt, ff, ss, sf, fs),
`--vdd` the supply and `--temp` the temperature, any of them; the file name carries them
(`--vdd 1.08 --temp 125`: `NAME__tt_1p08V_125C.lib`, `--temp 74.85`: `..._74p85C`). The
header (units, thresholds, `slew_derate_from_library`, templates and their indices) is
taken from the kit's library of the same MOS corner, supply and temperature where the
kit ships one (typ 1.20 and 1.50 V at 25 C, slow 1.08 and 1.35 V at 125 C, fast 1.32
and 1.65 V at −40 C), else from its typ 1.20 V 25 C library; `nom_voltage`,
`nom_temperature` and `operating_conditions` are always the arguments'. The kit's six
headers differ in those alone. A supply is refused (exit 2, the cell named, step
`conditions`) unless it is above 0 V and at most 1.65 V: the lv models state a safe
operating area of 1.6 V across any two terminals (`VDS_MAX` and its kin), and the kit
ships its fast library at 1.65 V, so the range reaches that; a temperature at or below
absolute zero is refused too. A delay may be written below 0 (at ff 1.65 V −40 C a
slow input edge at the lightest load: the output crosses its threshold before the
input crosses its own); a transition never is.

The specification's eight conditions (spec.toml `[conditions]`; the kit module's
`SHIPPED_LIBRARY` pairs each shipped one with its library) are tt 1.20 V and 1.50 V
25 C, ss 1.08 V and 1.35 V 125 C, ff 1.32 V and 1.65 V −40 C, and sf and fs at 1.20 V
25 C, where the kit ships no library. `make` builds the proving set at tt 1.20 V 25 C
and the corner sample (spec.toml `[corner_sample]`: inv_1, nand2_1, a21oi_1, buf_8) at
the seven others, `build/irva_sample_<condition>.lib`, each judged by accept against
the kit's library of its condition (sf and fs written whole); `make corners` builds
the whole proving set at each, `build/irva_<condition>.lib`, and writes
`reports/shipped_compare_corners.txt` (see *Sign-off checks*).

Bad input (a malformed netlist, a missing pin, an unknown kit, a failed or
unmeasured ngspice run) ends with `irva: error: <cell>: <step>: <what>` and exit
status 2; files are written through a temporary name, so nothing already written
is lost or left half-written. A netlist that cannot be what it says is refused, the
line, device or parameter named: a subcircuit defined twice in its file, a port listed
twice, an instance name given twice in a cell as ngspice reads it (case-insensitive; an
`M` device is written as `X<name>`), a width or length that is not positive, a finger
count or multiplier that is not a positive whole number (`ng` and `nf` disagreeing),
negative junction geometry, a channel length or width per finger outside the valid
range the header of the kit's corner file states for its model (lv: L 0.13 to 10 um,
W 0.15 to 10 um; hv: L from 0.45 um nmos, 0.40 um pmos, W 0.30 to 10 um), a body off
its rail (every nmos body on the ground net, every pmos body on the power net), and a
channel path from the power to the ground net in some input state (the rails shorted,
the states and the devices of the path named). A diode (a CDL `D` line or the SPICE
form's `X` instance of the kit's `dantenna` or `dpantenna`, written `X<name>` like an `M`
device) of another model, whose length or width is not positive, whose multiplier is no
positive whole number, or whose `a` and `p` are other than the model computes from l
and w (l·w and 2(l+w), within 0.1 %: it reads no `a` or `p`) is refused; so is one whose
body is off its rail (a dantenna's anode, the substrate, off the ground net, a
dpantenna's cathode, the well, off the power net) or that joins a rail to no signal pin,
and a diode in a cell with transistors (Irva characterises diodes in antenna cells only). The output places are checked before
any simulation (`--out` naming a file, `--runs` under a file), and argparse's own
refusals read `irva: error: -: arguments: ...`. `tests/test_cli_errors.py` walks every
command with each wrong argument a user can give (missing, unreadable, a folder for a
file and a file for a folder, an unknown cell, corner or kit); `tests/test_fuzz.py`
feeds 500 mutants of 11 kit cells (seed 20613: devices dropped, lines duplicated, nets
renamed, numbers and tokens garbled) to `irva arcs` and requires each either refused
with one `irva: error:` line or given a function that an ngspice operating point of
every input state confirms (`reports/fuzz_arcs.txt`).

## Needs

- Python 3.11 (`python3.11`); `make` installs numpy, scipy, sympy, networkx,
  pytest and pytest-xdist into `.venv` (`make test` runs the tests in `nproc` pytest
  processes, each file's tests in one of them). Liberty is read and written by Irva's own small reader and
  writer (`liberty_parse.py`, `liberty.py`), strict where OpenSTA is lenient, so
  the liberty-parser package is not used.
- `PDK_ROOT` naming the folder that holds `ihp-sg13g2`. Irva sets `PDK=ihp-sg13g2`
  for every tool it runs, whatever the shell says.
- ngspice 45 (with the kit's OSDI models), OpenSTA (`sta`), Yosys, Magic, Netgen.

## How the numbers are made

- **Netlist → logic** (`netlist.py`, `logic.py`): devices are grouped into
  channel-connected components (networkx); each logic net's pull-up and pull-down
  conduction functions (sympy) must never both conduct and never both be off; the
  output function follows. For each input, the side-input states that sensitise it
  are the minterms over the inputs that decide sensitisation (and, for a non-unate
  pin, the sense). A pin with several states gets one `timing()` per state with
  `when`/`sdf_cond`, plus the unconditional arc whose tables are the worst of its
  states point by point.
- **Every state a group stands for** (`characterize.written_arcs`, `written_hidden`): a
  group means every full assignment of the other inputs that its `when` admits (for
  a group without `when`, every one in which its arc or event happens), not only the
  inputs that decide sensitisation. Each is simulated; a group's timing tables are the
  worst of them (largest delay, transition) point by point, its power tables their
  mean, each state equally likely (power is what a design draws on average, as
  `cell_leakage_power` is the mean of the leakage states; see *Internal power as OpenSTA
  adds it up*). Where the states differ by more
  than the independent check's tolerances (0.5 % in delay or transition, 2 % or
  0.05 fJ in internal energy, 2 % or 0.1 fJ in hidden energy), each is also written as
  a `when` group of its own, the unconditional group staying the worst (timing) and
  the mean (power). In the
  proving set only mux2_1 has such inputs: A0→X and A1→X split by the other data input
  (A0→X `rise_transition` at 2.507 ns, 1 fF: 70.0 ps with A1 low, 94.7 ps with A1
  high, written 94.7), and the hidden power of A0 `when "S"` splits by A1 (`rise_power`
  −0.24 fJ with A1 low, +0.67 fJ high, from DC to DC).
- **Grid and thresholds** come from the header of the kit's
  `sg13g2_stdcell_typ_1p20V_25C.lib` (units, 20/80 % slew thresholds,
  `slew_derate_from_library`, the 7×7 templates and their indices); none of its
  tables is read except by the comparison check.
- **Drive-scaled loads** (`grid.py`): a table's load index is the template's
  `index_2` with every value but the first (the near-zero 1 fF) multiplied by the
  output's drive, as the kit's own tables are; `max_capacitance` is its last value.
  The drive is derived from the netlist: the devices whose channel touches the output
  are grouped into parallel legs (same type, gate and far net; widths of fingers and
  `m` added); the widest nmos leg over the ×1 inverter's nmos width (`sg13g2_inv_1` of
  the kit's CDL, 0.74 µm) and the widest pmos leg over its pmos width (1.12 µm) are
  two strengths, and the drive is the smaller, rounded to a whole number (at least 1).
  It gives the kit's own index on 74 of the 81 output pins with tables of the kit's
  cells; `reports/drive_scale.txt` lists the other 7 (nor2_2, whose kit tables keep the ×1
  loads, and the tri-state ebufn/einvn, whose kit index is 2.015–8.06 times the
  template with another first load): findings on the kit.
- **Index refinement** (`refine.py`): the kit's template is geometric but for its first
  intervals, loads 1 fF → 23.4 fF (times the drive) and slews 0.0186 → 0.0966 ns.
  Across the first the delay of a slow input grows like a square root of the load,
  across the second a light load's transition bends, and OpenSTA's bilinear
  interpolation of the kit's grid missed ngspice there by up to 3.4 times
  max(5 %, 2 ps) (the kit's own tables, looked up at the same points, by 7.4:
  `reports/interpolation.txt`). So, per arc (every state of a related pin → pin
  shares one index), an interval whose last value is more than 4 times its first is
  probed with candidate lines, a whole row or column of the table at the points that
  divide it into parts no coarser than that, spaced evenly in the fourth root of the
  value (nearer the light end, where a square root bends); where linear interpolation
  across the interval misses any point of a line by more than max(5 %, 2 ps) in any
  timing table that may be written (each state, and each group's worst of its
  states), its lines are inserted (they are table points now, simulated like every
  other), and new intervals still that coarse are probed in the next round; after 4
  rounds an interval that still misses is an error naming the arc, table and point.
  Every kit point stays a table point: the table carries its own `index_1` and
  `index_2` (OpenSTA reads an 8×9 table under the kit's 7×7 template without a word), the
  templates keep the kit's names and values, power tables follow their timing tables'
  index, and the shipped comparison and the pin capacitance use the kit's points. Each
  cell's run folder keeps a `refine.json` (per arc: its index, the points added per
  state, its rounds). On the kit's ×1 grid the lines are 3.839 and 10.49 fF and
  0.04611 ns (a table of 8×9);
  intervals no coarser than 4 (the kit's interior ones) are not probed: on a dense grid
  of 11 arcs bilinear interpolation between the kit's interior index points is within
  0.54 of the bound, and the refined tables within 0.81 everywhere
  (`make interpolation-grid`, `reports/interpolation_grid.txt`). `irva characterize
  --index kit` writes the kit's grid alone, for a drop-in comparison with the kit's
  tables: it meets the shipped comparison's bounds (its values at the kit's points are
  the refined library's, the same runs) but not the interpolation bound (worst 3.40 at
  the check's points); the default, refined, meets both.
- **Windows that settle**: each edge's first run lasts 1.5 × the ramp + 0.5 ns +
  40 ns per pF of load per unit of drive; a run in which the output has not come
  within 0.1 % of VDD of its rail (or has not even crossed a threshold) is run again 4
  times longer, at most 3 times; then it is an error. Within a run the window ends at
  the first step of a ladder of ratio √2 (1, then 1.41, 2, 2.83, 4, … times the first
  run) at which the edge has settled, so that a tighter rule lengthens a window by a
  step, not fourfold: where a stack node still creeps after the output has settled
  (a221oi_1 C1→Y at 0.3 pF, 0.024 fJ per doubling) the energy follows the rule, not
  the run. Ten times tighter (0.01 %), the internal energy of every state of
  nor4_1 B→Y at 1.263 ns, 0.18 pF and a221oi_1 C1→Y at 0.641 ns, 0.3 pF moves by
  under 1 % or 0.05 fJ (a test; `reports/energy_window.txt`).
- **Arc transient** (`decks/arc.sp`, `decks/arc_point.sp`): a linear input ramp whose
  20–80 % time is the index slew (times the derate), side inputs held, the load through
  a 0 V source. Each input edge runs on its own copy of the cell (two copies in one
  deck, each with its own supplies and load), from the DC operating point: an edge that
  followed the other in one copy would start from what it left behind, and a stack's
  floating node takes microseconds to settle (nor4_1 A→Y was 12.6 % faster that way,
  a21oi_1 A1→Y 5 %). Delay 50 %→50 %, transition 20→80 % of the output.
- **One ngspice session per arc and side-input state**: the deck holds the circuit once,
  and its `.control` runs every (slew, load) point of the table in turn, each point
  `alter`ing the loads and the input ramps and running its own transient from its own
  DC operating point; a point whose output has not settled by its window's end runs
  again at once with a longer window, inside the session (the deck's own `if` on the
  measured ends, see *Windows that settle*). A table in one session gives the digits
  each of its points gives in a session of its own (a test). Hidden power runs one
  session per state (its slews), leakage one per cell (its states, each `op` from
  scratch). ngspice writes its log with `-o`, so that an error stays with the point
  that caused it.
- **A point whose transient stops is tried again, by count.** ngspice goes on with the
  script after a transient that stops short ("timestep too small"); the deck notes it
  (the plot's last time short of the stop time) and runs the point again at once, in
  the same session and from its DC point, under the next try's settings, each with the
  first try's tolerances: for an arc, three times the first step (`tran`'s tstep, so the
  steps meet the input ramp's corners another way), then trapezoidal integration
  instead of gear (`characterize.ARC_RETRIES`); for hidden power, three times, then a
  third of the first step (`HIDDEN_RETRIES`). Only the last try's output is read. A
  point that stops under all three fails its cell, naming its slew and load, ngspice's
  reason and the try; a session that dies or ends before its last point is an error,
  never part of a table. The finding: mux2_2 S→X with A0 high and A1 low, at 0.04611 ns
  and 78 fF (a point index refinement probes), stopped at the input ramp's first corner
  ("timestep = 3.97e-24: trouble with node vss_2#branch"); it runs in the second try,
  within the independent check's tolerances of trapezoidal integration (a test). The
  settings were chosen by measurement (`bench/retry_settings.py`,
  `reports/retry_settings.txt`): each candidate run as a first try, on every arc state
  of the proving set, and4_2 and mux2_2 at the corners and middle of their grid (612
  points) and every hidden-power state at the first and last slew (316). Three times the
  first step never stopped and kept every value within 0.19 of the independent check's
  tolerance of the first try's (transition, inv_1's fastest point); a third of it 0.18;
  a tenth stopped itself on 3 points (buf_8 at 2.4 pF), a hundredth on 99. Trapezoidal
  integration never stopped and does for the arcs (0.30), not for hidden power: over a
  10 ms run of long steps it rings, and in none of the 158 hidden-power states had the
  edge's charge settled at the run's end (an error each; in an earlier run of the bench,
  before the rule made that an error, such edges were written as they stood, and
  o21ai_1 B1 with A1 and A2 low came out 1080 times the tolerance). Tests hold three arcs and three hidden-power states to the
  tolerances under each retry's settings. Each cell's `cell.json` lists the points that
  needed a retry; of the 42 kit cells at tt, only that point of mux2_2 did
  (`reports/kit_tt.txt`).
- **No ngspice outlives its pool** (`session.py`): every run starts in a session of
  its own and asks the kernel to kill it when its worker ends (`PR_SET_PDEATHSIG`); the
  process that runs the pool adopts its workers' orphans (`PR_SET_CHILD_SUBREAPER`). At
  the first error of any job the pool ends its workers, and before the error is raised
  the pool's process kills and reaps every run they left. So after an error no ngspice
  goes on drawing CPU that is not counted, or overlaps the next cell (a test: four jobs,
  three stand-in ngspice runs that sleep, one that fails; none is left when the error
  arrives). A Python handler of SIGTERM in the workers, killing their runs itself, hung
  a pool once: a signal that arrives just before a worker blocks on the pool's
  semaphore runs its handler only when the wait ends.
- **Step**: bounded by `max_step`, 1/40 of the output edge, the edge estimated from the
  load per unit of drive (3 ps per fF) or from a slow ramp (a tenth of it, at most
  200 ps), at least 1 ps; below the bound each step follows the truncation error, with
  `chgtol` 1e-17 C and `trtol` 1: ngspice's default `chgtol` (1e-14 C, more than a 1 fF
  node holds) leaves the step control blind to a cell's nodes, and a slow input's fast
  output edge (mux2_1 S→X, 2.507 ns, 1 fF) came out 3.3 % long in transition. The rule
  was chosen by measurement (`bench/step_control.py`, `reports/step_control.txt`):
  every arc of the proving set in every full side-input state at the corners and the
  middle of its grid (58 arc states, 522 points, both edges) against runs whose every
  step is at most 0.1 ps. The landed rule (1/40 of the edge within 0.25–5 ps, stepping
  a heavy load's whole settling tail at 5 ps) was within 0.058 % in delay, 0.31 % in
  transition (1.57 times the bound max(0.1 %, 0.1 ps): slow inputs' fast edges at
  1 fF) and 0.039 % in internal energy; this rule is within the same 0.58 and 1.57 of
  the bound in delay and transition and 0.069 % in energy, and within 0.21, 0.34 and
  0.13 of the bound of the landed rule's values, at half its ngspice CPU time per
  point at those points (0.47 s against 0.93). The floor of 1 ps (0.25 landed) moves
  the fastest edges at 1 fF by up to 0.3 %, within 0.1 ps (0.34 % from the independent
  check's own deck, whose bound is 0.5 %): it saves about a quarter of the time over
  the whole grid, whose light loads settle over 0.5 ns. A step of 1/20 of the edge moved
  transitions by 1.16 of the bound, `trtol` 7 by 3.3, `reltol` 3e-4 by 1.05, each
  saving at most a third of the time; trapezoidal integration came closer to the
  reference (0.29, 1.04, 0.07) for an eighth less, but 0.93 of the bound from the
  landed values. (The CPU
  figures of that study were taken while other runs shared the machine; the side by
  side figures are below.)
- **Energy**: over each transition the cell moves charge Q_vdd out of VDD and Q_vss
  into VSS, less what the DC (leakage) currents of the edge's end state move over the
  same window: leakage is its own entry, and an edge's energy must not grow with the
  window it is measured over. The end state of one copy is the other copy's start
  state, so its DC currents are the other copy's first point. (The currents at the
  window's end, which Irva took before, are no leakage: a 0.18 pF output still 0.5 %
  from its rail draws 0.4 µA, and nor4_1 B→Y at 1.263 ns lost 3.6 of 5.9 fJ that
  way.) To it is added the charge the load still takes after the window, C·(distance
  of the output from its rail), drawn from VDD by a rising output and returned into
  VSS by a falling one. The supply energy of the transition
  is VDD·(Q_vdd+Q_vss)/2, which over a rise-and-fall cycle is exactly what the supply
  delivers. The load's share is ½·C·VDD² on either edge (the library says so:
  `char_config`'s `internal_power_calculation : exclude_switching_on_rise_and_fall`);
  where the related pin drives an input stage of its own, that stage's energy is the
  pin's (below); the rest is `rise_power`/`fall_power` (pJ). Each charge of an arc (and the input's, for the pin
  capacitance) is read off an integrator in the deck: a 1 pF capacitor fed by a
  current-controlled source that copies the supply's current, which the transient
  integrates with its own formula and steps, held at 0 V by `.ic` while the DC point is
  found. At a heavy load the internal energy is under 1 % of the supply's, and a sum of
  the current's samples (`meas integ`, used before) misses what the integration formula
  puts between them: inv_1 A→Y at 0.3294 ns, 0.3 pF came out 0.34 % short at the landed
  steps (against 0.1 ps steps) and 1.5 % at steps of 23 ps; the integrators are within
  0.06 % at both (a test holds a quarter of the step to 0.1 %). A test checks that the
  supply's energy of every edge is what a power analysis adds up for it, the arc's
  table in that state + the pin's group (its input stage's energy, or for a hidden edge
  all of it) + the load's energy measured on the capacitor (a sum of its power's
  samples), within 1 %, on every characterised edge of both edge pairs (each cell's run
  folder keeps an `energy.json` of them: 10488 edges of the proving set, the extracted
  a21oi_1 and the development set's CI cells) and on every off-grid point.
- **Internal power as OpenSTA adds it up** (`characterize.without_input_stage`,
  `stage_group`, `written_hidden`). Measured on the installed OpenSTA 3.1.0
  (`tests/test_design_power.py::test_opensta_power_model_on_a_small_library`):
  `report_power` adds, per input edge, every pin-level `internal_power` group of the
  input whose `when` holds (one without `when` always), each weighted by the
  probability of its `when`; per output edge, the mean of the output's groups, those of
  one related pin weighted alike whatever their `when`; and ½·C·V² per output edge for
  the load. So Irva writes:
  - an input's pin-level groups as a partition of the other inputs' states, never one
    without `when` beside others (Irva wrote one before, the worst of the hidden states,
    and OpenSTA added it on every edge of the pin, on top of the arcs; `liberty_check`
    and the independent check now refuse two groups that hold together);
  - a group's power as the mean of its states, so that OpenSTA's mean of an arc's
    unconditional group and its `when` groups is the mean of the states;
  - the energy of an **input stage**, a stage driven by one input alone (an internal net
    whose function is of that input only: nand2b's inverter of A_N, nor2b's of B_N,
    nand3b's of A_N, mux2's of S; `logic.CellLogic.input_stage_pins`), on the pin and
    out of its arcs, where the pin has hidden states: a pin-level group for the states
    in which its edge moves an output (nand2b_1: A_N `when "B"`; mux2: S `when "(!A0 *
    A1) + (A0 * !A1)"`), whose tables are the mean of the pin's hidden states' energies
    (an edge that moves no output switches the input stage and little else), at every
    slew of the pin's arcs, and each arc state's tables less it, the input edge's at
    each row's slew. A pin every edge of which moves an output (buf's A, dlygate's)
    keeps its input stage in its arcs, as the kit writes them; so does a first stage
    of two inputs (and2's nand). These are exactly the kit's cells and pins with
    pin-level internal power.
  The convention was chosen by measurement (`make power-convention`: `bench/power_convention.py`,
  `reports/power_convention.txt`; 6317 ngspice runs, 6.5 CPU hours, on the independent
  check's decks): every arc of the proving set's kit cells and of the development set's
  cells with an input or output stage (and2, or2, nand2b, nand3b, nor2b, buf, dlygate)
  and nor4_2, every state, at the kit's 49 points, against the kit's tables, for each
  candidate. The split of a cycle's energy between the edges: half of the supply's
  charge to each (Irva's) gives a per-cell median |ours/kit − 1| of 11.5 % (median over
  the 26 cells); VDD's charge alone 47 %, the rail that moves the load 51 %. The input
  pin's energy: out of the arcs where the pin drives an input stage, 11.2 % (worst cell
  41.0 %, nor4_2, mean 12.5 %; nand2b_1 53.7 → 11.3 %, nand3b_1 35.6 → 13.7 %, nor2b_2
  33.3 → 21.1 %, mux2_1 9.1 → 4.7 %); out of the arcs of every pin with hidden states,
  11.5 % (worst 37.7 %, mean 13.4 %: better on nand3_1, nand3b_1 and nor4_2, worse on
  13 cells, a21oi_1 12.3 → 17.0 %, nand2_1 18.9 → 25.0 %, a221oi_1 16.7 → 22.0 %, since a
  single-stage cell's hidden edge charges a stack node or kicks the output, which its
  switching edges do not spend; not adopted). Leakage over the window
  in or out, and an edge after the opposite edge instead of from DC, move no cell by more
  than 3 points; the input source's energy added: 32 %. A least-squares fit of the kit's
  tables on each edge's charges finds no fixed rule of them that gives the kit's split;
  with the pin's input-stage energy as one more term it finds about half the supply's
  charge on either edge less the stage's energy (coefficient −1.09 on rise, −1.01 on
  fall): what Irva adopts. Where the kit's rise and fall split a stack's cycle otherwise
  (nand3_1 +84/−18 %, nor4_1 −19/+84 %, nor4_2 −37/+67 %), their sum over a cycle is
  within 12 % of ours, and no candidate splits it as the kit does. A design's power against
  ngspice checks the whole (*Sign-off checks*, the design power check): chain5 −0.12 %
  and stage_pair (nand2b_1 into nor2b_2) +3.78 % against ngspice's dynamic energy, where
  the earlier convention gave +5.5 % and +43.5 %.
- **Hidden power** (`decks/hidden.sp`, two copies from DC as above): for each input, the side-input states where
  its edge moves no output are found from the function: the minterms, over the inputs
  that decide whether any output is sensitised, where none is (mux2 S when A0 = A1,
  A0 when S, a21oi A1 when A2 is low or B1 high, ...). Each gets a pin-level
  `internal_power` with `when` and `rise_power`/`fall_power` over the kit's
  `passive_POWER_7x1ds1` (input transition only; an input-stage pin's tables carry
  their own index, every slew of its arcs too), the mean of its full states point by
  point; no unconditional group (see *Internal power as OpenSTA adds it up*). The
  outputs keep the grid's smallest load and
  must stay short of the lower slew threshold (20 % of VDD) from their rail (a fast
  input's Miller kick reaches several %, but is no transition); the energy is the
  supply's, as above, all of it internal, and it is measured **from DC to DC**: one run
  of 10 ms whose step (at most 10 µs) follows the truncation error (`chgtol` 1e-18),
  each edge's window
  ending at the first of the arc rule's first window and every half decade from 10 ns
  at which every internal node of the copy is within 1 mV of the DC operating point of
  its end state (the other copy's first point) and the last fifth draws under 1 % of
  the edge's charge beyond the DC leakage. A node that the edge leaves floating (held
  by off devices only) drains sub-threshold, about 45 mV per fourfold time, for
  10–30 µs, or is recharged by leakage alone over 0.1–1 ms, so no short window holds
  its energy: nor4_1 C falling with A high gives −0.07 fJ in a 0.6 ns window
  (0.04–0.38 fJ in the windows of the slower slews) and 1.24 fJ from DC to DC, at
  every slew; a221oi_1 C1 falling with A1 A2 high 2.50 fJ against 3.69 fJ
  (`reports/energy_window.txt`, `bench/energy_window.py`). The node's start is the DC
  operating point of the state the cell sits in; the tolerances of that point and of
  the transient ten times tighter move the energy of the three such edges of the
  proving set (a21oi_1 B1, nor4_1 C, a221oi_1 B1) by at most 0.012 fJ (a test). The
  arcs keep their windows, and creep where a stack node drains after the output has
  settled (nor4_1 B→Y at 1.263 ns, 0.18 pF, input rise: 2.3 % per fourfold window).
  The independent check uses the same rules with numerics of its own. xor2 has none: every
  edge of A or B moves X in every state.
- **A node slower than the run** (`characterize.slow_node_rest`): where an edge is
  not back at DC by the 10 ms run's end, Irva does not wait for it. A node x off its end
  state's DC point by dV_x still moves C_x·|dV_x| of charge between its neighbours: the
  current it takes from the device above it falls below the DC leakage while the one it
  gives to the device below rises (or the other way round), and the plates that face it
  move with it. Each part is at most C_x·|dV_x|, so the rest of the supply's charge (out
  of VDD plus into VSS, less the DC leakage) lies within ±2·ΣC_x·|dV_x| and its energy
  (half of VDD times it, the arcs' convention) within ±**bound** = VDD·ΣC_x·|dV_x|; its
  sign hangs on which device's current moves more. C_x is the node's capacitance at the
  end state's DC point, from an AC run (`decks/node_capacitance.sp`: 1 A at 100 MHz into
  the node, C = Im(1/v)/ω; a 5 fF capacitor added to a node reads 5 fF more, a test).
  Where the bound is within the independent check's hidden-power tolerance (2 % of the
  edge's energy or 0.1 fJ, the larger), the edge is written with the rest the run's own
  trend gives (the supply charge per volt of the farthest node over the run's last
  interval, 3.16 to 10 ms, times the node's way back to DC), which must lie inside the
  bound; else the cell fails, naming the node, its distance, its capacitance and the
  bound. An edge whose nodes are all back at DC but whose charge still flows (the run's
  last fifth over 1 % of it) is an error too: no node's distance bounds it. No default,
  no silent cut. The case the rule is for: and4_2 A falling with B
  and D low and C high, at every slew. The node between the two lowest nmos, both off,
  drains by leakage alone: 0.446 V at 3.16 ms, 0.276 V at 10 ms, 0.223 V at DC, 52.6 mV
  away at the end; 1.26 fF; bound ±0.080 fJ against 0.1 fJ. The trend gives −0.027 fJ
  at the fastest slew, −0.025 fJ at the others (the current from the device above falls
  more than the one below rises): 0.811 fJ at 10 ms becomes 0.784 fJ, and the
  independent check, which does not use the rule but runs the edge again 10 times
  longer (and 100 times, if need be) until every node is back at DC, measures 0.779 fJ (`test_dev_set.py`;
  0.25 % of max(value, 5 fJ) at worst over the seven slews). A first version of the rule took the rest as positive
  and added half the bound (+0.040 fJ): 0.851 fJ, 0.072 fJ over the run to DC, still
  inside the check's tolerance but on the wrong side. Each cell's `cell.json`, and
  `reports/kit_tt.txt` for the kit's cells, list every edge the rule acted on with these
  figures. Of the 42 kit cells at tt, and4_2 is the only one (`reports/kit_tt.txt`).
- **`cell_footprint`** (`footprint.py`) is derived from the function: inv, buf,
  nandN/norN/andN/orN (`b` per active-low `*_N` input), AOI/OAI by the sizes of the
  minimal SOP/POS terms (a21oi, o21ai, a221oi), xor2/xnor2, mux2/mux4, majN; else a
  name from the truth table. Cells of equal function share one. It equals the kit's
  on 49 of the 52 combinational kit cells; the three delay gates carry the kit's own
  names, though their function (A → X) is buf's. The ten cells without logic arcs take
  the kit's names by kind (*Cells without logic arcs*, below): equal on all ten.
- **Pin capacitance**: the charge the input source delivers from the start of its
  edge to its 50 % crossing, over the half VDD it moved, averaged over every measured
  arc state and the kit's grid points; the ranges are its min and max. Of the candidates measured
  on the full grid of the proving set (`bench/pin_capacitance.py`,
  `reports/pin_capacitance.txt`), this is the one the kit's numbers follow (median
  6.2 % from the kit in the study, −5.5 % in today's shipped comparison, its rise/fall asymmetry correlated 0.97; on the extracted
  a21oi_1 within 0.1–3.2 %) and the one a delay calculator needs: it is the linear
  load that gives the driver the same 50 % delay as the real receiver (median 3.1 %,
  worst 7.5 % over chain4's stages, where the whole edge's charge, Irva's first
  definition, is 39 % and 20–80 % is 21 % above it). On chain4's whole path, timed on
  the kit's grid alone, the 20–80 % and 10–90 % windows came out closer (−0.6 %) only
  because their excess cancelled the tables' interpolation error at loads under 23.4 fF,
  which index refinement removes. It is averaged over the kit's grid points alone, so
  that the points refinement adds do not weigh it.
- **Leakage** (`decks/leakage.sp`): per input state, the power delivered by VDD and
  by the input sources (gate leakage) at the DC operating point; `cell_leakage_power`
  is their mean. It runs first: it is the cheapest step, so a cell whose operating
  point cannot be found fails in seconds. An operating point that Newton does not find
  (ngspice's transient-op fallback, up to 690 times off) is an error. The convergence
  aid is `abstol` 1e-15 A: Newton stops when every branch current changes by less than
  reltol·|I| + abstol, and that change does not settle much under 1e-16 A, so a source
  carrying femtoamps (an input's gates) kept it from stopping at 1e-18 (151 of the 2130
  states of the 52 combinational kit cells at tt, ss and ff fell back; at tt and2_1/2,
  and3_1/2, and4_1/2, nand2_2, nand2b_2). With it every state of all 52 converges, and
  agrees within 7e-6 with a tighter solve (reltol 1e-6, inputs at VDD also loaded by
  1 MΩ), with the old options where they converge, and with a 100 s transient at DC
  inputs where they did not (a test runs the 52 at tt).
- **Cells without logic arcs** (`arcless.py`, from the netlist alone; `measure/arcless.py`,
  ngspice). The kit's ten without timing arcs are recognised by rules, in this order,
  and anything else is left to the logic, which refuses it with its own message:
  - the rails are the transistors' body nets (as for every cell) or, in a cell without
    transistors, the pins named as power (VDD, VPWR, VCC) and ground (VSS, VGND, GND);
  - a cell with **supply pins only** is a **filler** (`is_filler_cell`) when it holds no
    device (parasitic C and R may be there; fill_1 to fill_8) and a **decap**
    (`is_decap_cell`) when every gate of its transistors is on a rail and no channel path
    joins the rails in any state (decap_4, decap_8: long devices whose gate sits on the
    opposite rail); a gate on a net of the cell's own leaves it to the logic ("the cell
    has no input pin"), a device that joins the rails is refused as a short;
  - a pin that reaches **only diodes** is an **antenna** input (antennanp's A), each diode
    from the pin to the rail its body is on, reverse-biased at either level of the pin;
  - an **output that no input controls** (transistors, no input or inout pin, every
    signal pin on a channel: tiehi's L_HI, tielo's L_LO) is a **tie**, its constant left
    to one DC operating point: the output must sit within 1 % of VDD of a rail (it drives
    gates alone, whose femtoamps its on device carries with a drop of microvolts), else
    the cell fails naming the output's voltage (two devices that fight give a mid-rail
    output: a test);
  - an **inout pin held by a loop of two inverters** (sighold: SH → inverter → net1 →
    long-channel inverter → SH; the devices whose channel touches the pin are the
    feedback stage, the rest the forward one, each one static CMOS stage inverting its
    one input) is a **bus holder** (`driver_type : bus_hold`); one inverter that reads the
    pin and none that holds it, or a loop of three stages, is left to the logic ("inout
    pin SH is not supported").

  `irva arcs` prints the kind and the pins (and `--json` gives them, with the antenna's
  diodes and the holder's loop). They are measured by the combinational cells'
  definitions where a pin has a state: **leakage** by `decks/leakage.sp` per state of the
  pins a source holds (A and SH at VDD and at 0 V, each a `leakage_power` with its
  `when`; a tie's output open, and a tie, a decap or a filler has one state and
  `cell_leakage_power` alone), the mean over the states; a filler's is what ngspice's
  operating point of its empty subcircuit gives, 0, like any other run's number, not a
  default. **SH's capacitance** is an input's: the charge its source delivers from the
  start of its edge to the 50 % crossing over the half VDD it moved, here at each slew
  of the passive template (a ramp from DC, the arcs' step rule, `decks/arcless_pin.sp`),
  the mean over the slews and their min and max: the holder fights the edge until it
  flips, so rise and fall differ and the charge grows with the slew (rise 2.6 to 103
  fF). **SH's pin-level `internal_power`** is measured as hidden power is (the supplies'
  energy of the edge from DC to DC, `decks/hidden.sp` with its windows and rules), at
  the passive template's slews. **A** is measured at DC: no ngspice 45 transient of its
  edge gets past the kit's dantenna model, whose current steps by 35 pA where its
  junction passes −3·n·Vt (−77.8 mV at 25 C: its soft breakdown, nbv 48.9, is added in
  ngspice's reverse region alone) and whose 701 ns transit time makes that a 24 aC step
  in its charge; the run takes femtosecond steps there (reltol 1e-4), or chatters at it
  for as long as it lasts (reltol 1e-3, the defaults). So A's capacitance is the charge
  its junctions take at DC operating points (`show d : charge`, the step included; a
  small-signal sum of dQ/dV misses the step, 2.5 % of A's rise capacitance: a test) from
  0 V to the threshold over that voltage (rise) and from VDD down to it (fall): the slow
  ramp's limit of the definition, one value at every slew (a cell of the kit's
  dpantenna alone, which a transient steps through, gives the same charge on a 60 ns
  ramp, and the same energy from DC to DC at every slew, within 0.5 %: a test). Its
  power is the supplies' energy of the full swing, VDD·(Q_vdd + Q_vss)/2, rising
  (negative: the well's junction returns more to VDD than the substrate's takes from
  VSS), and its opposite falling. The models: a cell with diodes is written for ngspice
  with the `.lib` line of `cornerDIO.lib`'s section for the MOS corner (dio_tt, dio_ss,
  dio_ff; sf and fs, which have none, take dio_tt: the sections differ only in the
  Schottky diode's parameters, the antenna diodes of `diodes.lib` are the same in each),
  and each diode as an `X` instance with its l, w and m. The Liberty: `area` from the
  LEF, `cell_footprint` (below), `dont_touch` and `dont_use` on every kind but the tie
  (none drives an output by a function), a tie's output `function : "1"` or `"0"`, A an
  `input` with `max_transition`, SH `inout` with `driver_type : bus_hold`, each with
  `capacitance`, `rise_/fall_capacitance`, their ranges and one pin-level
  `internal_power` over `passive_POWER_7x1ds1`. `--scope leakage` writes the operating
  points' entries alone (leakage, a tie's function). The footprints are the kit's
  names, by rule: `fill`, `decap`, `sighold` (a bus holder), `tiehi`/`tielo` by the
  constant, and `antenna` with a letter per kind of diode on its pins, `n` (dantenna)
  then `p` (dpantenna): `antennanp`. The ten at tt 1.20 V 25 C against the kit's library:

  | cell | leakage, pW (kit) | pin capacitance rise / fall, fF (kit) | pin power rise / fall, fJ (kit) |
  |---|---|---|---|
  | tiehi, tielo | 58.03, 57.83 (58.07, 57.85) | – | – |
  | antennanp | !A 0.0043, A 101.97, mean 50.99 (4.32 both) | 1.668 / 1.738, every slew (1.047 / 1.114, ranges to 1.674 / 1.773) | −0.384 / +0.384, every slew (−0.274 / +0.274 to −0.278 / +0.278) |
  | decap_4, decap_8 | 395.60, 802.69 (395.59, 791.20) | – | – |
  | fill_1, 2, 4, 8 | 0 (0) | – | – |
  | sighold | !SH 178.48, SH 133.15, mean 155.81 (184.24, 138.90, 161.57) | 31.6 / 10.4, ranges 2.6–103 / 2.0–30.8 (26.8 / 9.6, one value) | 5.01–53.97 / 4.08–42.76 over the slews (5.26–51.93 / 4.25–52.73) |

  antennanp's leakage: A high, the dantenna reverse-biased by VDD carries 85 pA, its
  soft breakdown (the model's `ibv`·e^(−(bv−V)/(nbv·Vt))); A low, the dpantenna's
  3.6 fA, 4.32 fW. The kit's 4.32 pW in both states is that 4.32 fW written 1000 times
  over, and without the dantenna's breakdown current: a finding on the kit's library.
- **Device tables** (`solver/tables.py`, `decks/device_tables.sp`): one ngspice session
  per device geometry (model, w, l, ng, numbers normalised; `m` only multiplies) and MOS
  corner, which `source`s one circuit per sweep (`decks/device_{iv,slope,diagonal,caps}.sp`)
  and drops it after (`remcirc`): every `.dc` point and `.ac` evaluates every device of its
  circuit, and one circuit of all seven copies costs twice as much
  (`bench/device_tables.py`). Every terminal on an ideal source, bulk at 0 (a pmos in its mirror frame):
  Id, Ig, Is over a 50 mV (Vg, Vd, Vs) grid from −0.4 to 1.6 V at 25, 74.85 and 99.85 C
  (abstol 1e-15 A: ngspice's default 1 pA leaves sub-pA sweep currents tens of % off),
  as two halves (forward Vd ≥ Vs and reverse, each over Vg, |Vds| and the lower terminal);
  what flows at Vd = Vs on a 10 mV grid; the channel's slope at Vd = Vs from two copies
  with the source 1 mV either side of the drain (−dId/dVs: dId/dVd would hold the junction's and GIDL's conductance);
  and C[j][k] = dQ_j/dV_k (rows d g s b, columns d g s) on a 40 mV grid at 25 C
  from a 1 MHz `.ac` per point on three copies (the op-point capacitances are 15–29 % off
  in the d and s rows), its currents printed to 12 digits into one text file (a raw file
  appended per point cost a third more). Cached in `build/devices` by the sha256 of the
  deck, of the circuits it reads and of every model file they read. The flavours'
  reference devices (`reports/devices.txt`) need currents only and get no capacitance
  tables.
- **Interpolation** (`solver/device.py`): the channel current I_ch = Id − Id(Vd = Vs)
  divided by (1 − exp(−|Vds|/Ut)) is smooth and positive (below threshold it is the
  forward current, exponential in Vg and Vs); its logarithm is a cubic spline, per half
  (drain-induced barrier lowering goes with |Vds|: a kink at Vd = Vs). The gate current
  and the capacitances are cubic splines, the Vd = Vs currents multilinear on their finer
  grid. Splines are fitted by direct solves (scipy's RegularGridInterpolator fits cubic
  splines iteratively to an absolute tolerance and returns 0 for values in amperes).
- **DC solver** (`solver/dc.py`): modified nodal analysis, rails and inputs fixed, Newton
  on the interpolated currents with a finite-difference Jacobian, every state of a cell
  at once, from a switch-level first guess; steps clipped to 0.1 V, converged when no
  net moves more than 1e-12 V, at most 200 iterations. Leakage is what VDD and the input
  drivers deliver, as the kit counts it.
- **Transient solver** (`solver/transient.py`): one arc (or hidden-power event) of a
  cell in time, all its (slew, load) points as one batch. The rails and inputs are fixed
  (the related input a linear ramp), the other nets unknowns; each step's Kirchhoff sums
  are trapezoidal in the currents, and each device terminal's charge moves by its
  small-signal capacitance matrix at the step's midpoint times the step's voltage change
  (the bulk's row minus the sum of the others, so charge is conserved per step: the d
  and s rows of the matrix are no gradient of any charge function, so no charge table
  can be built from them). Newton with a finite-difference Jacobian, iterates kept inside
  the device tables; the step from a local truncation error estimate (the third divided
  difference, 0.1 mV plus 1e-4 of the supply), never across the ramp's ends or its
  threshold crossing, halved where Newton fails; limits by count (20000 steps per point,
  40 iterations, 12 halvings). A run ends when the output is within 0.1 % of the supply
  of its DC end value and still (a hidden event's: every net). Delay, transition and the
  supply energy VDD (Q_vdd + Q_vss) / 2 as the ngspice path measures them. Each net keeps the range of
  every device terminal on it (the tables reach 0.4 V below 0 and 0.4 V past the supply
  in each device's own frame, −0.4 to 1.6 V at 1.20 V: a floating nmos stack node coupled
  through a falling gate goes to −0.25 V, an output a fast input couples past its rail
  more than 0.2 V above the supply); a net that a step would take past its range is an
  error naming it and the range; so is a run that reaches its step limit, naming the nets
  then within 10 mV of their range.
- **The solver as an engine** (`measure/solver.py`, `irva characterize --engine solver`):
  the ngspice path's steps (`characterize.characterize_cell`, its `Engine`: arc states,
  hidden-power states, leakage states), each measured by the solver to the same
  definitions, so that refinement, `when` groups, input stages, pin capacitance and the
  writer are the ngspice path's own. An arc state's (slew, load) points run as one batch
  per input edge, a state per job of the process pool; the supply energy is
  VDD (Q_vdd + Q_vss) / 2 over the run less the DC currents' charge (the start state's
  over the stretch before the ramp, the end state's after), plus the charge the load
  still takes after the run, as `characterize.edge_charges` and `load_rest` take them;
  the pin capacitance from the related pin's charge up to its threshold crossing. A
  hidden-power state's slews run until every net is back within 0.1 % of the supply of
  its DC end value, the output on the grid's smallest load; an output that moves more
  than the lower slew threshold's share of the supply is an error. Leakage per state
  from the DC solver. The capacitance tables are taken at 25 C on the grid of the lv
  flavours' 1.20 V: another condition is refused naming the cell. A cell without logic
  arcs is measured by ngspice alone. `make solver-library` characterises the proving set
  so and holds the library against the ngspice path's (`signoff/solver_library.py`,
  `reports/solver_library.txt`); `--engine ngspice` stays the default.
- One folder per ngspice run, the kit's `.spiceinit` plus `set num_threads=1`, a
  process pool of `nproc` workers (`IRVA_JOBS` overrides).

## Sign-off checks (tests) and what they measured

The checks live in `src/irva/signoff/`, apart from the product; every bound and SDC
value they use is in `src/irva/signoff/spec.toml`, written once (`tests/test_spec.py`
compares what each check uses with it), and every pass/fail decision is a gate of
`signoff/gates.py`, each with a case just past its limit on either side in
`tests/test_gates.py`. A check over several items (cells, arc classes, tables, states,
temperatures, geometries, chains, edges, files, designs, entry types, points) decides
with `each_gate`, every item on its own: `tests/test_aggregates.py` plants one item
just past its limit among items well inside, on each side and for each term (delay,
slew, power, hidden, leakage, rise, fall, Id, Ig, Is, ...), and it must fail, naming
that item; just inside, it passes.

| check | test | figure |
|---|---|---|
| strict reading, OpenSTA reads every Liberty, SPEF, SDF clean | `test_signoff.py`, `test_sta.py` | no problem, no Warning/Error |
| Yosys maps `tests/cases/cmp4.v`, `add4.v`, `csa4.v` (carry-save adder) with the library alone, SAT-proven equal to RTL | `test_yosys.py` | proven; ABC's choice of cells in `reports/yosys.txt` (irva_maj3 in add4 and csa4; never a221oi, buf_8, mux2). Yosys reads the refined library; ABC (`abc -liberty`) is given its tables at the template's points alone (`liberty.on_kit_grid`, Irva's values there): ABC's Liberty reader asserts that a table's own index is as long as its template's and aborts on a refined one |
| Yosys with every library `make` writes (tt, 348 K, 373 K, extracted, the development set's four CI cells): cmp4 mapped and proven; the extracted library (a21oi_1 alone) and the development set's (and4_2, mux2_2, nand2b_1, nor2b_2) have no inverter, which ABC's `map` needs, so a netlist of each written of its cells (`tests/cases/a21oi_pair_cells.v`, `dev_cells_cells.v`) is proven instead; `make kit` maps cmp4 with the kit library and proves it | `test_every_library_maps_a_small_design` | proven |
| vs shipped typ tables, plain netlists, 10 kit cells (median bound 25/25/40/40 %, per class and per cell) | `test_against_shipped_tables` | median delay 2.6 %, slew 2.3 %, power 15.5 % (18 % with the input stage in mux2's S arcs and groups the worst of their states), hidden 5.6 % (mux2 S; 14 % before it was measured from DC to DC); per cell worst delay 6.7 % (buf_8), slew 4.7 % (inv_1), power 30 % (nor4_1), 27 % (nand3_1); mux2_1 4.3 % (37 % before) |
| vs shipped typ tables, extracted a21oi_1 (bound 10/10/40 %) | same | median delay 3.6 %, slew 3.6 %, power 14.7 % |
| every shipped arc found, with its sense and the kit's own (drive-scaled) index | `test_every_shipped_arc_found_on_every_kit_cell`, `test_load_index_is_the_kits_on_every_proving_cell` | all; buf_8 to 2.4 pF |
| leakage per state vs shipped (median bound 25 % per cell) | `test_leakage_against_shipped` | 87 states of 10 cells: median −3.8 %, worst −16 %; every cell's median within 5.5 % |
| pin capacitance vs shipped (information) | report | median −5.5 % (54 pin edges, −14 % to −3.5 %) |
| every Liberty entry type against a separate ngspice deck (`signoff/independent.py`), in every state each group admits, at four positions of each table (the fastest and the slowest input at the lightest load, position (1, 1), a point index refinement added, and (3, 3), which in a refined table is another point than on the kit's grid (0.174 ns and 23.4 fF on an 8×9 table of a ×1 output): spec.toml; `make entries-grid` checks every point) | `test_entries.py` | 2957 values, 192 ngspice runs, all within: worst delay 0.07 %, transition 0.34 % (inv_1's fastest, lightest point, under the 1 ps step floor), arc power 0.09 % (each group against the mean of its states; mux2_1 S->X less S's input stage), hidden power 0.23 % (of max(value, 5 fJ)), mux2_1 S's input-stage group 0.04 %, leakage 0.001 %, capacitance 0.033 % (bounds 0.5/0.5/2 % or 0.05 fJ/2 % or 0.1 fJ/2/2 %); timing_sense and `when` agree, an input's pin-level groups share no state; a group's table taken from its best state (mux2_1 A0->X, the hidden power of A0 when S) or a power group from its worst (a21oi_1 B1->Y, up to 31 % over the mean) is caught |
| the same at every point of every table, the points index refinement added included (`make entries-grid`, not in CI; run at 8244479 on 4 cores: 2483 ngspice runs) | `reports/entries_grid.txt` | 32603 values, all within: worst delay 0.08 %, transition 0.34 %, arc power 0.20 %, hidden power 0.23 % (of max(value, 5 fJ)) |
| OpenSTA interpolation of the refined library vs ngspice, 20 off-grid points per arc and state (off every index line, so never a point refinement simulated), both edges, 56 arcs; each group without `when` beside its arc's `when` groups (a21oi_1 B1→Y, xor2_1's non_unate A→X) at the points of the first of them, against the worst of their states (for a non_unate group, per output edge); plain and extracted | `test_interpolation_within_tolerance` | worst 0.72 of max(5 %, 2 ps) over 3040 plain points (o21ai_1 A2→Y, 1.93 ns, 6.7 fF), 0.61 over 240 extracted; none outside; the groups without `when` at worst 0.59 (a221oi_1 B2→Y slew, xor2_1 B→X). The same runs looked up in the same library's tables at the kit's points alone (what `--index kit` writes): worst 3.40 (inv_1 A→Y, 0.41 ns, 8.5 fF: 119.3 ps against 143.7 ps), 538 of 3040 outside. The kit's own tables at the same points, a finding: worst 9.4 (xor2_1 B→X without `when`), 1443 of 2520 outside (`reports/interpolation.txt`) |
| OpenSTA interpolation on a dense grid of 11 arcs (one stage and two, stacks of one to four, ×1 and ×8, a group the worst of two states): every probe point of every interval of the written index, and 6 more in each coarse kit interval, in every state, both edges (`make interpolation-grid`, not in CI; run at 8244479 with `IRVA_JOBS=4`) | `reports/interpolation_grid.txt` | refined: worst 0.81 of max(5 %, 2 ps) over 3972 (point, input edge) pairs; 0.54 in the cells between the kit's interior index points, which refinement never probes (the verification of its rule); the same tables at the kit's points alone: worst 3.72 (inv_1 A→Y, 1.83 ns, 6 fF) |
| chain4 (inv, nand2, a21oi) and chain5 (xor2, mux2 S, a221oi, nor4, buf_8 into 0.3 pF) with SPEF, OpenSTA vs ngspice (10 %) | `test_chain_within_tolerance` | chain4 +0.3 % rise, +0.3 % fall; chain5 −1.6 % rise, −1.1 % fall (on the kit's grid alone −4.4/−3.6 and −3.2/−1.7 %) |
| a design's power (`signoff/design_power.py`, `sta/power.tcl`, `decks/design_power*.sp`): chain5 (its SPEF on both sides, hi and lo held) and `tests/cases/stage_pair.v` (nand2b_1 into nor2b_2, the development set's cells with an input stage), driven by one sequence of 100 steps of 10 ns (seed 20261216: one free input toggles per step, ramps of the `[path]` input transition, 10 fF on the output). OpenSTA's `report_power` with every pin's activity read from the sequence's VCD (a zero-delay simulation of the cells' functions; every pin's density and duty must read back as the sequence's) against ngspice's supply energy of the same netlist at transistor level (each instance on its own supplies, read off integrators), leakage apart (each state's DC operating point times its time); every net must settle at each step's end and cross VDD/2 as often as the logic toggles it; |OpenSTA (internal + switching) / ngspice − 1| within 10 % (the path bound), each design (`spec.toml` `[design_power]`) | `test_design_power.py` | chain5 −0.12 %, stage_pair +3.78 %; per instance from −6.9 % (nor4_1) to +7.0 % (xor2_1), reported, not judged; leakage OpenSTA/ngspice 1.06 and 1.08, reported. The library written before this convention: chain5 +5.5 %, stage_pair +43.5 % (nand2b_1 +37 %, nor2b_2 +49 %). ngspice: 80 to 91 CPU s for chain5 and 7 to 11 for stage_pair over the runs of `make design-power` and of the tests at 37a9d64 and 50117cf (a cost, not in the report) |
| energy balance: the supply's energy of every characterised edge (arcs and hidden power, the proving set, the extracted a21oi_1 and the development set's CI cells) against what OpenSTA adds up for it, the arc's table + the pin's group + the load's energy, and of every off-grid point (1 %); an edge pair is both its edges; left without the pin's term or the arc's, it fails | `test_energy_balance_*` | worst 0.34 % over 12820 characterised edges (2366 hidden; 756 arc edges whose pin's input stage is taken out) |
| device tables vs direct ngspice operating points (separate deck, `.temp`), 200 off-grid points per geometry and temperature, 13 geometries × 3 temperatures (1 % or 1 pA) | `test_table_currents_against_direct_ngspice` | worst 0.91 × the tolerance (Id, Ig, Is); exact at grid points |
| capacitance tables vs a direct `.ac` (2 % or 5 aF), 200 points per geometry; the `.ac` vs the charge a transient step moves | `test_table_capacitances_against_direct_ngspice`, `test_capacitance_by_ac_is_what_a_transient_moves` | worst 0.55 × the tolerance; `.ac` and transient agree within 3e-6 |
| solver leakage per state vs ngspice (5 % or 5 pA), 11 cells × 3 temperatures | `test_solver_leakage_against_ngspice` | worst 0.22 % (`reports/leakage_ranking.txt`) |
| solver leakage per state vs ngspice at every other condition (5 % or 5 pA): the corner sample's device tables at each condition's MOS section and temperature, currents only, on a grid from 0.4 V below 0 to 0.4 V past its supply (to 2.05 V at 1.65 V; the flavour's own, to 1.6 V, at 1.20 V and below), against the leakage the sample library of the condition holds; the flavour's own tables at 1.65 V are refused (bias outside the table), never extrapolated | `test_solver_leakage_against_ngspice_at_every_condition`, `test_grid_covers_every_supply`, `test_tables_of_another_supply_refuse_its_bias` | worst 0.14 % (a21oi_1 with A1, A2, B1 high at sf 1.20 V 25 C), 4 cells × 7 conditions |
| planted faults: the device tables' currents swept at 27 C whatever temperature they are filed under (`solver_tables_swept_at_27C.patch`, the specification's), and a device model reading its 25 C tables at every temperature (`solver_device_reads_25C_at_every_temperature.patch`), each in a 373 K solve | `test_fault_room_temperature_tables_into_373K_is_caught` | caught by value on every state of the 11 cells: the solver's leakage below ngspice's (0.056–0.424 of it, and 0.052–0.418), every state outside the bound, the nearest nand3_1 with every input low at 11.5 and 11.6 times it |
| the library `irva characterize --engine solver` writes against the ngspice path's (`signoff/solver_library.py`): every table of every group at every index point both hold, delay and transition within max(5 %, 2 ps), internal and hidden power within 5 % or 0.5 fJ, worst point; `leakage_power` per state and `cell_leakage_power` within 5 % or 5 pA × VDD; each pin's capacitance, rise and fall capacitance and their ranges within 5 % (spec.toml's [solver]); the kit-compared library keeps every cell that meets [shipped.plain] (`signoff/accept.py`) and OpenSTA reads it clean; one entry kind just past its bound, either side, fails, the rest passing; an entry one library lacks, a garbled table, no index point in common, a cell not written: each fails | `test_solver_engine.py` (nand2_1 in CI), `make solver-library` (`reports/solver_library.txt`) | The proving set and maj3 (`make solver-library` at 00431b2, the tree clean, the ngspice path's library from `make` at 45df813, whose ngspice path is this one's: since then characterize.py only takes an engine): all 11 cells written and kept, OpenSTA reads the library clean; worst over the cells delay 0.122 (a221oi_1), transition 0.215 (o21ai_1), internal power 0.601 (nor4_1), hidden power 0.098 (mux2_1), leakage 0.012 (a21oi_1), capacitance 0.139 (mux2_1) of the tolerance. nand2_1 in CI: delay 0.058, transition 0.182, power 0.178, hidden 0.0095, leakage 0.0002, capacitance 0.134. Its planted fault, output edges swapped, is caught on inv_1's delay and transition |
| Irva's transient solver against ngspice at (slew, load) points no table sampled (`signoff/solver_check.py`, `decks/check_solver_arc.sp`, `check_solver_hidden.sp`): every arc in every full side-input state, both input edges, at spec.toml's 20 points drawn at its seed, log-uniform over the kit's slews and the cell's drive-scaled loads, none within 1 % of an index point; every hidden-power event likewise at the same slews, each output on the grid's smallest load; ngspice runs each point's own deck over the solver's run (batch mode, `.measure`); delay and transition within max(5 %, 2 ps), internal and hidden energy within 5 % or 0.5 fJ, worst case; an edge the solver refuses fails its class | `test_solver_transient.py` (nand2_1's arcs and hidden events in CI), `make solver-check` (`reports/solver_vs_ngspice.txt`) | nand2_1's arcs and hidden events in CI: 160 point-edges, worst delay 0.047, transition 0.176, energy 0.123, hidden energy 0.015 of the tolerance. The report (the check of `make solver-check`, run as three processes side by side at b4f90b7, the tree clean, each part with its own first line; `make solver-check` runs it as one): the proving set and maj3 but a221oi_1, whose check has not run to its end (`UNMET.md`), 10 cells, 4080 point-edges, 0 edge(s) refused; worst delay 0.0751 (a21oi_1), transition 0.189 (inv_1), internal energy 0.142 (inv_1) over 1480 arc point-edges, hidden energy 0.0517 (nor4_1) over 2600 event point-edges, of the tolerance. Its planted fault, half the load's current, is caught on inv_1's delay and transition |
| Ion/Ioff per flavour (lv and hv, 298/348/373 K) vs direct operating points | `test_flavours.py` | `reports/devices.txt` |
| leakage ranked by stack depth | `test_ranking.py` | `reports/leakage_ranking.txt`: Spearman ρ(channel power, depth) −0.58 to −0.95 on the stacked cells; at 25 C gate tunnelling (36–57 % of a state) breaks the order of the total |
| every condition of spec.toml's `[conditions]` (`signoff/corners.py`): the corner sample's library at each of the seven besides tt 1.20 V 25 C (`build/irva_sample_<condition>.lib`) read strictly and by OpenSTA, each kit cell against the kit's library of its condition by accept's gates (each arc class's median per cell, each delay and slew table alone, leakage over its states; bounds `[shipped.plain]`), sf and fs against Irva's tt library (median ratio per table class, stated; sf slows every falling output transition of inv_1, nand2_1 and a21oi_1 and speeds every rising one, fs the reverse: `test_corner_library_without_shipped`), chain4 timed by OpenSTA on the condition's library against ngspice at the condition, Yosys maps and proves cmp4 with the two slow libraries | `test_corners.py::test_every_condition_meets_its_bounds`, `test_specification.py::test_corner_library_*` | every cell within at every condition: worst cell median delay 6.8 % (buf_8 at ss 1.08 V 125 C), slew 4.6 % (inv_1 at ff 1.32 V −40 C), power 20.3 % (nand2_1 at ss 1.08 V 125 C), leakage 3.3 % (inv_1 at tt 1.50 V 25 C); chain4 from −0.60 % (ss 1.08 V 125 C) to +2.13 % (ff 1.65 V −40 C) |
| the independent check at two conditions other than tt: every entry of nand2_1 at ss 1.08 V 125 C and ff 1.32 V −40 C against its own decks run at the library's condition | `test_independent_check_at_a_condition_other_than_tt` | 89 entries at each, all within |
| one condition just past a bound while the others pass: nand2_1 at ss 1.35 V 125 C with its delay, slew, arc power or leakage scaled (and mux2_1's select pin's hidden power at tt 1.20 V 25 C: no cell of the corner sample has hidden power in the kit's libraries) until the worst of that term's gates is 1.01 and 0.99 times its bound, ours above the kit's and below it | `test_one_condition_just_past_a_bound_fails_alone` | past: the verdict over the conditions fails on that condition and cell alone; inside: it passes (5 terms × 2 sides) |
| `make corners` (not in CI): the proving set at the eight conditions, each library read strictly and by OpenSTA, against the kit's library of its condition, chain4 and chain5 timed at it, Yosys with the slow ones, the cost of each | `reports/shipped_compare_corners.txt`, written from the uncommitted tree that became 35ed717 (its first line names b95653c, tree dirty); its cost column reads each cell's `cell.json`, some of them from runs of earlier trees; not re-run from a clean clone | all 8 conditions within, every kit cell (10 of the 11; irva_maj3 has no kit table) of the proving set at each: worst cell median delay 6.8 % (buf_8 at ss 1.08 V 125 C), slew 4.7 % (inv_1 at tt 1.20 V), power 30.0 % (nor4_1 at tt 1.20 V), hidden 10.1 % (mux2_1 at ff 1.65 V −40 C), leakage 5.4 % (xor2_1 at tt 1.20 V); chain4 and chain5 from −2.35 % (chain5 at ss 1.08 V 125 C) to +2.13 % (chain4 at ff 1.65 V −40 C); sf against tt: falling transitions 1.05–1.08 times tt's, rising 0.89–0.93, fs the reverse; the cost of each condition from 0.80 (ff 1.65 V) to 1.47 (ss 1.08 V 125 C) times tt's CPU s per table point (the report's table, from each cell's `cell.json`) |
| CI's development-set cells (and4_2, mux2_2, nand2b_1, nor2b_2; `build/irva_dev_tt_1p20V_25C.lib`): OpenSTA-clean, within the shipped bounds per class, every entry against the independent check in every admitted state; nand2b_1's A_N->Y within the power bound with its input stage on the pin and past it with the stage put back (the fault `liberty_nand2b_1_stage_energy_in_its_arcs` is caught by A_N->Y's power values, each off by the stage's energy); and4_2's slow-node edge against the independent check's own run of it, which runs until the node is back at DC (longer than 10 ms), and what that run found after 10 ms within the rule's bound; each cell's `cell.json` lists its rule's cases | `test_dev_set.py` | within (the same cells in `reports/kit_tt.txt`: and4_2 delay 2.2 %, slew 2.3 %, power 11.6 % against the kit; mux2_2 2.3/2.0/7.3 %, hidden 5.8 %; nand2b_1 1.7/1.0/11.4 %, hidden 2.6 %; nor2b_2 4.4/2.5/21.1 %, hidden 13.2 %; the slow-node edge 0.25 % of max(value, 5 fJ), against 2 %, the worst hidden-power value of the 42 cells); and4_2: 7 slow-node cases (A falling with B, D low and C high, every slew), mux2_2: 1 retry |
| the development set's cells left out of the kit library (nor4_2), characterised on the kit's grid and judged as `make kit` judges them | `test_kit_cell_left_out_within_the_shipped_bounds` | expected to fail through `UNMET.md`: power median 41.0 % against 40 % (nand2b_1, left out before at 53.7 %, is in at 11.4 %) |
| a point whose transient stops runs again in its session; each retry's settings against the first try's where both run; a point that stops under every try fails naming it | `test_tries.py`, `test_a_point_that_fails_fails_the_table_naming_its_step` | within the independent check's tolerances on inv_1, mux2_1 S and nor4_1 A at the grid's corners and middle (arcs) and three floating-node hidden states (`reports/retry_settings.txt` for all 928 points); mux2_2's stopped point runs in its second try |
| no ngspice outlives its pool: a stand-in ngspice that sleeps in three jobs, one that fails | `test_session.py` | none left when the error arrives |
| the slow-node rule: its bound just past and just inside the tolerance, each term (0.1 fJ, 2 %), either sign; the node's capacitance by the AC probe against a capacitor added; the farthest node named | `test_slow_node_*`, `test_node_capacitance_of_a_known_node`, `test_and4_2_slow_node_is_bounded_and_counted` | as stated; a 5 fF capacitor reads 5 fF within 1 % |
| the cells without logic arcs (ties, the antenna, decaps, fillers, the bus holder; CI's sample, the Makefile's `CI_ARCLESS_CELLS`): strict reading, the shipped comparison on what the kit ships for each, every entry against the independent check, each bound and tolerance with a case just past it on either side (see *The cells without logic arcs*) | `test_arcless_signoff.py` | clean, OpenSTA too; against the kit: tiehi −0.06 %, decap_4 +0.00 %, fill_1 exactly 0, sighold leakage 3.6 %, SH's pin power 4.3 %, antennanp's A 39.0 %; antennanp left out on its leakage (1180 %, `UNMET.md`); independent: every value within (SH's capacitance 0.06 %, its power 0.014 %, A's 0.001 %; `reports/entries_arcless.txt`) |
| Yosys: `tests/cases/ties.v` (outputs tied to 1 and 0, gates with a constant input) mapped with `hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO` onto the proving set's library, tiehi as `make` built it and tielo characterised by the test; `tests/cases/ties_cells.v` (nand2_1's B and a21oi_1's B1 each on a tie cell) and CI's arcless library on `tie_high_cells.v`; tiehi written "0" fails the proof; `make kit` maps ties with the kit library too | `test_yosys.py` | proven: one tiehi, one tielo, inv_1, nand2_1 |
| planted faults | `tests/faults/*.patch` | all caught (see *Planted faults*) |

Reports: `reports/shipped_compare*.txt` (histograms per arc class, per-cell medians,
hidden power per cell, leakage and pin capacitance rows), `reports/drive_scale.txt`
(the kit's own load scale against the derived drive), `reports/entries.txt`,
`reports/entries_arcless.txt` (the cells without logic arcs, those accept left out too),
`reports/interpolation.txt`, `reports/path_check.txt`, `reports/design_power.txt` (per
design and instance; `make design-power` or the tests write it), `reports/power_convention.txt`
(`make power-convention`, not in CI), `reports/yosys.txt`,
`reports/pin_capacitance.txt`, `reports/devices.txt` (Ion, Ioff and gate current per MOS
flavour, lv and hv, at 298, 348 and 373 K, `solver/flavours.py`) and
`reports/leakage_ranking.txt` (every state of every cell ranked by leakage at the three
temperatures, with the stack depth of its dominant leak path and its gate-tunnelling
share; `python -m irva.signoff.ranking` writes it). The tests fail when either report
is not what a fresh run writes.

### The cells without logic arcs

The kit's ten cells without timing arcs, sg13g2_tiehi, tielo, antennanp, decap_4,
decap_8, fill_1, fill_2, fill_4, fill_8 and sighold (the Makefile's `ARCLESS_CELLS`, in
`make kit`; CI builds one of each kind, `CI_ARCLESS_CELLS`), are signed off on what they
carry (`tests/test_arcless_signoff.py`):

- **Strict reading** (`liberty_check`): `is_filler_cell` and `is_decap_cell` only on a
  cell with no pin but its supplies, never both; a constant `function` ("1", "0") on an
  output with no timing or power group (no `max_capacitance` either: no table ends
  anywhere), and a timing group on any output whose function names an input; an `inout`
  pin carries `driver_type : bus_hold`, the only driver_type Irva writes (the kit's
  `open_drain` on tiehi's L_HI and `open_source` on tielo's L_LO, drivers of one level
  that contradict the constant they drive, are refused), no function, and an input's
  capacitance and pin-level power groups; a cell none of whose outputs has a function is
  `dont_use` and `dont_touch` (a tool would map logic onto it, or remove it as logic that
  drives nothing). Each refusal has a garbled copy that must fail (14).
- **Against the kit** (`shipped.py`, `accept.py`): a cell is judged on the classes the
  kit ships for it (`accept.needed_classes`: delay and slew where it has a timing group,
  power where an output has power groups, hidden where a pin has a pin-level one), so
  `NEEDED_CLASSES` (delay, slew, power) holds for a combinational cell and a tie, a decap
  or a filler is judged on its leakage alone, the antenna and the bus holder on their
  leakage states and their pin's power. That pin-level power is **hidden power**: a group
  of the pin with no related_pin, whose edges move no output (the cells have none),
  spec.toml's definition; the bound is 40 % as for arc power. A cell of one state (no pin
  a source drives), for which the kit writes no leakage_power, is compared by its
  cell_leakage_power (25 %). Against the fillers' kit leakage of 0 no relative error can
  be formed: ours must be **exactly 0** (spec.toml `leakage_zero = 0.0` pW, an absolute
  bound of 0: a cell without devices has no path for a current, and ngspice's operating
  point of it gives exactly 0 A); the smallest number either side of 0 misses. The pin
  capacitance (capacitance, rise and fall, their ranges' ends) is compared and reported
  (`reports/shipped_compare_arcless.txt`, the `cap` column of `reports/kit_tt.txt`) with
  **no gate: spec.toml has no capacitance bound against the kit**, and no test holds
  one. Cases just past each bound on either side: tiehi's, decap_4's and sighold's
  leakage, SH's power, each above and below the kit's.
- **The independent check** (`independent.py`, its own decks): leakage per state and
  cell_leakage_power (a tie's, a decap's or a filler's one state), within `leakage` 2 %,
  a filler's exactly 0 as its independent one is; the capacitance of A and SH and their
  ranges by value within `capacitance` 2 %: SH sampled on its own edges at each of the
  seven slews its written mean is over (the mean against their mean, each range end
  against the least and the largest sample: the width rule an input with arcs is judged
  by would let SH's range, 2.6 to 103 fF, pass its mean doubled), A from its junctions'
  charges at DC (below); the power of A and SH as hidden power at every slew, within
  `hidden_power` 2 % of max(value, 5 fJ); a tie's function from its own DC operating
  points, the output pulled to either rail through spec.toml's `tie_load` (1 MΩ, 1.2 µA:
  far above the gate leakage of what a tie drives, far below what a conducting channel
  carries with a drop under 1 %; tiehi's MP1 drops 2 mV): the constant is the rail it
  stays within 5 % of VDD of against both pulls (an open output of an off device sits at
  a rail all the same); the cell's kind from the netlist's devices and pins:
  `is_filler_cell` exactly where it has no device and no pin but its supplies,
  `is_decap_cell` where it has devices and no pin but its supplies, `dont_use` and
  `dont_touch` where no output has a function, `driver_type : bus_hold` exactly on the
  pins a feedback pair holds (of every cell of the kit's CDL, flip-flops and latches
  included, sighold's SH alone). Every value type has cases just past its tolerance on
  either side, doubled, halved, rise and fall swapped, a range's min and max swapped, a
  logical entry flipped, an entry removed. An ngspice run of the check stops after
  spec.toml's `max_points` (50000) time points; one stopped short of its end is an
  error, never a result.
- **The antenna's diodes in ngspice 45**: no edge of sg13g2_antennanp can be stepped
  through. The kit's dantenna (darea) has a soft breakdown (nbv 48.9) and a transit time
  of 701 ns, and its current jumps by 35 pA where its junction passes −3·n·Vt (A at
  77.8 mV), a step of 24 aC in its charge; ngspice's steps shrink to femtoseconds there
  (30000 points of a run of its fastest edge reach 49.5 ps). So A is measured at DC, the
  slow edge's limit of the definition: characterisation reads every junction's charge
  at the pin's levels by `show d : charge` (`measure/arcless.py`), and the check by a
  deck of its own that writes each part's `@d[charge]` of the kit's diode subcircuits
  (read from diodes.lib) at 0, the threshold and VDD; they agree within 0.001 % on the
  capacitance and the power. (An earlier build summed small-signal dQ/dV instead, which
  does not see the step: its rise capacitance was 2.45 % under the check's, 1.627
  against 1.668 fF, and the check failed it.) The kit's ranges end at 1.674 and
  1.773 fF, ours is the one value 1.668 and 1.738 fF.

`make kit`'s per-cell rules and `kit_report` over the ten alone, at edb6022
(`IRVA_JOBS=2 make -k kit-cells KIT_CELLS="<the ten>"`, then kit_report with a report
and a library of their own, 9.9 s on 6 cores; `make kit` has not been run over all 52
since the ten joined it): all ten characterised (3.7 CPU-s), every entry of the ten
within the independent check (127 values, 18 ngspice runs); nine in, antennanp left out
on its leakage:

| cell | against the kit | independent check |
|---|---|---|
| tiehi | cell_leakage_power 58.03 pW, kit 58.07 (−0.06 %); function "1" | leakage 0.000 %; function, kind agree |
| tielo | 57.83 pW, kit 57.85 (−0.03 %); function "0" | 0.000 %; agree |
| antennanp | leakage A 101.97 pW, !A 0.0043 pW, kit 4.32 both (median 1180 %: left out); power −0.384 fJ rising, kit −0.274 to −0.278 (39.0 %, within 40 %); capacitance 1.703 fF, kit 1.080 (+58 %, information; rise 1.668, fall 1.738, the kit's range ends 1.674 and 1.773 fF) | leakage 0.000 %, power 0.000 %, capacitance 0.001 % |
| decap_4, decap_8 | 395.60 pW, kit 395.59 (+0.00 %); 802.69 pW, kit 791.20 (+1.45 %) | 0.000 %; kind agrees |
| fill_1, 2, 4, 8 | 0, exactly the kit's 0 | 0 exactly; kind agrees |
| sighold | leakage SH 133.15 pW, kit 138.90 (−4.15 %), !SH 178.48, kit 184.24 (−3.12 %); power 4.30 %; capacitance 21.0 fF, kit 18.2 (+15.5 %: rise 31.6 against 26.8 fF, fall 10.4 against 9.6; our ranges 2.6–103 and 2.0–31 fF, the kit's one value) | leakage 0.000 %, power 0.014 %, capacitance 0.058 %; bus_hold agrees |

With the kit library of the 41 cells of the last `make kit` and these nine, OpenSTA reads
it clean and Yosys maps cmp4, and ties by `hilomap`, and proves both.

### Planted faults

Each planted fault is a patch under `tests/faults/` (one unified diff, against a source
file, a deck template, a Liberty sample, a netlist of `tests/cases/` or the kit's CDL),
whose first line says it is a deliberate test bug and what it breaks, and whose second
names the test that applies it and what must catch it. The test applies it with
`git apply` (no fuzz: a patch that no longer applies fails its test) to a copy, never to
the tree (`tests/faultpatch.py`): a Liberty patch is written against the committed
sample and applied to a copy of the library `make` built from the same sources, a patch
of a product module is loaded from its patched copy as a module of its own. The list is
fixed: every CI run applies all of them, and `tests/test_fault_list.py` holds each to its
label, to its test and to this table. A fault in a deck that must hit one point alone is
written in ngspice's own control language (`if ${point} eq 1`), and a fault that a retry
must absorb is one too: the check is then that the retry agrees with a run that never
stopped. Stand-ins for a tool that fails (an `ngspice` on `PATH` that writes a log and
dies, a leakage run that finds no operating point) are not faults; their tests say so.

| patch | what it breaks | applied to | test | caught by |
|---|---|---|---|---|
| `tests/faults/a21oi_1_mn0_gate_on_a1.patch` | sg13g2_a21oi_1's MN0 (the B1 pull-down) has its gate on A1 in the kit's CDL, a topology its layout does not have | a copy of the kit's CDL | `test_layout.py::test_lvs_mismatch_raises` | caught by layout.lvs (Netgen): an error for sg13g2_a21oi_1, step lvs, carrying what Netgen found, an nmos gate on A1 in the CDL where the layout has it on B1 (net A1: sg13_lv_nmos gate 1 in the layout, 2 in the CDL; net B1: 1 in the layout, 0 in the CDL), and no report written |
| `tests/faults/a21oi_1_mn0_length_doubled.patch` | sg13g2_a21oi_1's MN0 (the B1 pull-down) is 260 nm long in the kit's CDL, twice its 130 nm | a copy of the kit's CDL | `test_signoff.py::test_fault_doubled_length_is_caught` | caught by the interpolation check (check 4): the library characterised from it misses ngspice on the true netlist by more than the tolerance on the B1->Y arcs, and on no other |
| `tests/faults/a21oi_1_mp2_width_doubled.patch` | sg13g2_a21oi_1's MP2 (the B1 pull-up) is 2.24 um wide in the kit's CDL, twice the 1.12 um its layout draws | a copy of the kit's CDL | `test_layout.py::test_lvs_mismatch_raises` | caught by layout.lvs (Netgen's property check): an error for sg13g2_a21oi_1, step lvs, carrying what Netgen found (sg13_lv_pmos P2, the CDL's MP2, w 2.24e-6 in the CDL, 1.12e-6 in the layout), and no report written |
| `tests/faults/arc_includes_a_missing_netlist.patch` | the arc deck includes the cell's netlist from '<netlist>.missing', a file that does not exist, so ngspice cannot read the deck | a copy of src/irva/decks/arc.sp | `test_characterize.py::test_ngspice_error_raises` | caught by the session's output check: `irva characterize` exits 2 with an error naming sg13g2_inv_1, the step (characterize A->Y slew=0.0186ns load=0.001pF), its run folder and, in ngspice's own words, the file it could not read (Could not find include file <run folder>/sg13g2_inv_1.spice.missing), the library already written left as it was |
| `tests/faults/arc_point_second_point_stops_every_try.patch` | every transient of an arc session's second point (point 1), in every window and every try, runs to 1 ns with a largest step of 1e-30 s and stops with "timestep too small"; the other points run as written | a copy of src/irva/decks/arc_point.sp | `test_characterize.py::test_a_point_that_fails_fails_the_table_naming_its_step` | caught by simulate_arc_table: an error naming point 1's slew (0.0186 ns) and load (0.001 pF), "Timestep too small" and try 3 of 3, and no table |
| `tests/faults/arc_point_second_point_stops_first_try.patch` | the first transient of an arc session's second point (point 1; its first try's first window) runs to 1 ns with a largest step of 1e-30 s and stops with "timestep too small"; every other transient runs as written | a copy of src/irva/decks/arc_point.sp | `test_tries.py::test_a_point_that_stops_runs_again_and_agrees` | the retry must absorb it: tries [1, 2, 1] per point, "irva_try 1 1" and "timestep too small" in the log, every value within the independent check's tolerances of an undisturbed run |
| `tests/faults/arc_point_session_quits_at_second_point.patch` | ngspice quits (exit status 0) in an arc session's second point (point 1), before its first transient, so the session ends before that point and the points after it do | a copy of src/irva/decks/arc_point.sp | `test_characterize.py::test_a_point_that_fails_fails_the_table_naming_its_step` | caught by ngspice.run_session: an error naming point 1's slew (0.0186 ns) and load (0.001 pF) saying the session ended before this point did, and no table |
| `tests/faults/arc_point_unmeasured_threshold.patch` | the arc deck's tlo_1 measure waits for copy 1's output to reach 5 V, which an output at 1.2 V never does, so it fails at every point | a copy of src/irva/decks/arc_point.sp | `test_characterize.py::test_unmeasured_value_raises` | caught by the measure check: `irva characterize` exits 2 with an error naming tlo_1, the library already written left as it was |
| `tests/faults/buf_8_net1_cap_40ff.patch` | a 40 fF capacitor from net1 (the node between its two stages) to VSS inside sg13g2_buf_8 in the kit's SPICE netlist | a copy of the kit's SPICE netlist | `test_design_power.py::test_buf8_capacitor_in_the_netlist_is_caught` | caught by the design power check (irva.signoff.design_power) on chain5: ngspice's dynamic energy grows by about C V^2 / 2 at every toggle of net1 (2.9 pJ over the sequence), which puts OpenSTA's past the tolerance below it, so the design fails |
| `tests/faults/characterize_window_too_short.patch` | an arc's first window is 1.5 times the input ramp alone (SETTLE_FIXED and SETTLE_PER_PF 0) and a point runs one longer window at most (SETTLE_RETRIES 1), too short for a 0.06 pF load to settle | a copy of src/irva/characterize.py | `test_characterize.py::test_unsettled_output_raises` | caught by the settle check: inv_1 A->Y at 0.0186 ns, 0.06 pF raises "did not settle ... after 2 windows" and writes no value |
| `tests/faults/hidden_point_first_try_stops.patch` | the first transient of a hidden-power session (its first point's first try) runs to 1 ns with a largest step of 1e-30 s and stops with "timestep too small"; every other transient runs as written | a copy of src/irva/decks/hidden_point.sp | `test_tries.py::test_a_hidden_point_that_stops_runs_again_and_agrees` | the retry must absorb it: both edges take 2 tries, their energies within the independent check's hidden-power tolerance of an undisturbed run |
| `tests/faults/leakage_tolerances_too_tight.patch` | the leakage deck solves at reltol 1e-6 and abstol 1e-18 (in place of 1e-5 and 1e-15), where Newton cannot settle irva_maj3's branch currents with A, B high and C low and ngspice falls back to a transient op | a copy of src/irva/decks/leakage.sp | `test_characterize.py::test_leakage_without_newton_convergence_raises` | caught by characterize_leakage's operating-point check: an error for irva_maj3, step leakage, naming the transient op |
| `tests/faults/liberty_a21oi_held_timing_sense_flipped.patch` | timing_sense of sg13g2_a21oi_1 pin Y, timing group of related_pin B1 when "(!A1 * !A2)", positive_unate instead of negative_unate | a copy of the built library | `test_sta.py::test_fault_timing_sense_on_held_cell` | caught by the path check (irva.signoff.pathcheck), by check_arc: at the grid point where cell_rise and cell_fall differ most, OpenSTA times the output edge of the input's own, its delay off ngspice's by more than the path tolerance at each input edge (check_chain finds no path under the held inputs) |
| `tests/faults/liberty_a21oi_power_group_from_its_worst_state.patch` | the internal_power group of sg13g2_a21oi_1 pin Y, related_pin B1, without when (its three states) written as the largest of its states, table by table, instead of their mean (up to 31 % more at the points the independent check samples) | a copy of the built library | `test_entries.py::test_fault_power_group_from_its_worst_state` | caught by the independent check (irva.signoff.independent), by its rise_power or fall_power values off the mean of the group's states by more than their tolerance |
| `tests/faults/liberty_a21oi_rise_fall_swapped.patch` | cell_rise and cell_fall of sg13g2_a21oi_1 pin Y, timing group of related_pin B1 when "(!A1 * !A2)", swapped | a copy of the built library | `test_sta.py::test_fault_swapped_rise_fall` | caught by the path check (irva.signoff.pathcheck), by check_arc: OpenSTA's delay at the grid point where rise and fall differ most off ngspice's by more than the path tolerance |
| `tests/faults/liberty_buf8_internal_power_doubled.patch` | rise_power and fall_power of sg13g2_buf_8 pin X (its one internal_power group, related_pin A) doubled, every value | a copy of the built library | `test_design_power.py::test_buf8_internal_power_doubled_is_caught` | caught by the design power check (irva.signoff.design_power) on chain5: OpenSTA's dynamic energy grows by buf_8's internal energy, past the tolerance above ngspice's, so the design fails |
| `tests/faults/liberty_buf8_load_index_unscaled.patch` | every index_2 of sg13g2_buf_8 divided by 8, its values kept: each value stands at an eighth of the load it was measured at, the last (2.4 pF to 0.3 pF) and the first too (0.001 pF to 0.000125 pF, where an index unscaled by the drive keeps 0.001 pF) | a copy of the built library | `test_sta.py::test_fault_unscaled_load_index` | caught by the path check (irva.signoff.pathcheck), by check_chain on chain5: the delay of its buf_8 stage (u5, into 0.312 pF, timed as into 8 times that) off ngspice's by more than the path tolerance, each stage before it within it |
| `tests/faults/liberty_capacitance_unit_ff.patch` | capacitive_load_unit (1,ff) instead of (1, pf): OpenSTA reads every capacitance of the library 1000 times too small, each pin capacitance and each load index (0.3 pF read as 0.3 fF), so a wire's capacitance (the SPEF's, in its own unit) and a port's load stand 1000 times farther along each index | a copy of the built library | `test_sta.py::test_fault_capacitance_unit` | caught by the path check (irva.signoff.pathcheck), by check_chain on chain4: the delay of its first stage (sg13g2_inv_1, u1, into a 5 fF wire timed as into 5 pF) over 100 times ngspice's, outside the path tolerance |
| `tests/faults/liberty_hidden_power_doubled.patch` | fall_power of sg13g2_mux2_1 input pin S, internal_power when "(A0 * A1)" (the hidden-power table of largest magnitude), doubled | a copy of the built library | `test_entries.py::test_fault_hidden_power_doubled` | caught by the independent check (irva.signoff.independent), by its hidden fall_power values off by more than their tolerance |
| `tests/faults/liberty_inv_1_delay_doubled.patch` | every cell_rise and cell_fall value of sg13g2_inv_1 doubled (ours +100 % against the kit's delay) | a copy of the built library | `test_accept.py::test_a_cell_that_misses_is_left_out_and_the_rest_written` | caught by accept.py: inv_1's delay median |error| near 100 %, past spec.toml's 25 %, so inv_1 is left out |
| `tests/faults/liberty_inv_timing_sense_flipped.patch` | timing_sense of sg13g2_inv_1 pin Y, timing group of related_pin A, positive_unate instead of negative_unate | a copy of the built library | `test_sta.py::test_fault_timing_sense` | caught by the path check (irva.signoff.pathcheck), by check_chain: OpenSTA times the wrong table, the chain's delay off ngspice's by more than the path tolerance |
| `tests/faults/liberty_leakage_doubled.patch` | leakage_power of sg13g2_a21oi_1 when "!A1&!A2&!B1&Y" doubled (value 87.8395 written as 175.679) | a copy of the built library | `test_entries.py::test_fault_leakage_doubled` | caught by the independent check (irva.signoff.independent), by that state's leakage_power off by more than its tolerance |
| `tests/faults/liberty_mux2_hidden_group_from_its_best_state.patch` | the hidden power of sg13g2_mux2_1 input pin A0 written as one internal_power group when "S" (both states of A1) from its best state, point by point (rise_power that of A1 low, fall_power that of A1 high); the group when "(A1 * S)" removed | a copy of the built library | `test_entries.py::test_fault_mux2_hidden_group_from_its_best_state` | caught by the independent check (irva.signoff.independent), by its hidden rise_power values off by more than their tolerance |
| `tests/faults/liberty_mux2_timing_group_from_its_best_state.patch` | the timing group of sg13g2_mux2_1 pin X, related_pin A0, without when (both states of A1) written from its best state, table by table, instead of its worst | a copy of the built library | `test_entries.py::test_fault_mux2_timing_group_from_its_best_state` | caught by the independent check (irva.signoff.independent), by its rise_transition values off by more than their tolerance |
| `tests/faults/liberty_nand2_1_slew_halved.patch` | every rise_transition and fall_transition value of sg13g2_nand2_1 halved (ours -50 % against the kit's slew) | a copy of the built library | `test_accept.py::test_a_cell_that_misses_is_left_out_and_the_rest_written` | caught by accept.py: nand2_1's slew median |error| near 50 %, past spec.toml's 25 %, so nand2_1 is left out |
| `tests/faults/liberty_nand2_function_nor.patch` | function of sg13g2_nand2_1 pin Y written as a NOR, "!(A+B)" instead of "!(A*B)" | a copy of the built library | `test_yosys.py::test_wrong_cell_function_fails_the_proof` | caught by the equivalence proof (irva.signoff.yosys_check.prove against the true library: NOT equivalent) |
| `tests/faults/liberty_nand2b_1_stage_energy_in_its_arcs.patch` | the internal_power groups of sg13g2_nand2b_1 pin Y, related_pin A_N, with the input stage's energy (A_N's group when "B") put back in, as Irva wrote them before: each output edge at the stage energy of the A_N edge that makes it, at each row's slew | a copy of the built library | `test_dev_set.py::test_fault_stage_energy_in_its_arcs` | caught by the independent check (irva.signoff.independent), by the rise_power and fall_power values of A_N->Y off the independent runs less the input stage by more than their tolerance |
| `tests/faults/liberty_pin_capacitance_halved.patch` | capacitance of sg13g2_a21oi_1 input pin A1 halved (0.00280801 written as 0.00140401) | a copy of the built library | `test_entries.py::test_fault_pin_capacitance_halved` | caught by the independent check (irva.signoff.independent), by the pin's capacitance further from the independent mean than the width of its range |
| `tests/faults/liberty_rise_fall_swapped.patch` | cell_rise and cell_fall of sg13g2_nor4_1 pin Y, timing group of related_pin A without when, swapped (the group where they differ most) | a copy of the built library | `test_entries.py::test_fault_rise_fall_swapped` | caught by the independent check (irva.signoff.independent), by its cell_rise and its cell_fall values off by more than their tolerance |
| `tests/faults/liberty_stage_pair_unconditional_pin_groups.patch` | an internal_power group without when added to sg13g2_nand2b_1's input A_N and to sg13g2_nor2b_2's input B_N, each the largest of the pin's hidden-power groups, as Irva wrote it before beside the when groups | a copy of the built library | `test_design_power.py::test_unconditional_pin_groups_counted_twice_are_caught` | caught by the design power check (irva.signoff.design_power) on stage_pair: OpenSTA adds the group on every edge of the pin, on top of the others, and its dynamic energy lies past the tolerance above ngspice's, so the design fails |
| `tests/faults/liberty_table_doubled.patch` | cell_fall of sg13g2_a21oi_1 pin Y, timing group of related_pin A1 without when, doubled (every value twice the cell's delay) | a copy of the built library | `test_entries.py::test_fault_table_doubled` | caught by the independent check (irva.signoff.independent), by its cell_fall values off by more than their tolerance |
| `tests/faults/liberty_timing_sense_flipped.patch` | timing_sense of sg13g2_a21oi_1 pin Y, timing group of related_pin A1 without when, positive_unate instead of negative_unate | a copy of the built library | `test_entries.py::test_fault_timing_sense_flipped` | caught by the independent check (irva.signoff.independent), by its timing_sense (positive_unate written, negative_unate found) |
| `tests/faults/liberty_unconditional_holds_the_min.patch` | the timing group of sg13g2_xor2_1 pin X, related_pin A, without when (both states of B) holds the min of its when groups (!B, B), table by table, instead of the max | a copy of the built library | `test_entries.py::test_fault_unconditional_holds_the_min` | caught by the independent check (irva.signoff.independent), by its delay and transition values off by more than their tolerance |
| `tests/faults/liberty_when_does_not_sensitise.patch` | when of sg13g2_a21oi_1 pin Y, timing group of related_pin B1 when "(!A1 * !A2)", moved to "(A1 * A2)", a state in which B1 moves no output | a copy of the built library | `test_entries.py::test_fault_when_does_not_sensitise` | caught by the independent check (irva.signoff.independent), by its when (a state that does not sensitise the arc) |
| `tests/faults/netlist_a21oi_pair_pins_swapped.patch` | in tests/cases/a21oi_pair_cells.v, the nets on pins A1 and B1 of instance u2 (sg13g2_a21oi_1) swapped, so z = !((e & d) | y) instead of !((y & d) | e) | a copy of the netlist | `test_yosys.py::test_edited_netlist_fails_the_proof` | caught by the equivalence proof (irva.signoff.yosys_check.prove against tests/cases/a21oi_pair.v: NOT equivalent) |
| `tests/faults/o21ai_1_without_mn0.patch` | sg13g2_o21ai_1 without MN0, its A2 leg of the pull-down, in the kit's CDL | a copy of the kit's CDL | `test_faults.py::test_dropped_pull_down_device_is_caught` | caught by logic.analyse: it refuses the cell (step logic), net Y floating at A1=0, A2=1, B1=1, a state where the kit's cell pulls Y down |
| `tests/faults/o21ai_1_without_mn1.patch` | sg13g2_o21ai_1 without MN1, the B1 device in series with the pull-down's legs, in the kit's CDL | a copy of the kit's CDL | `test_faults.py::test_dropped_pull_down_device_is_caught` | caught by logic.analyse: it refuses the cell (step logic), net Y floating at A1=0, A2=1, B1=1, a state where the kit's cell pulls Y down |
| `tests/faults/o21ai_1_without_mn2.patch` | sg13g2_o21ai_1 without MN2, its A1 leg of the pull-down, in the kit's CDL | a copy of the kit's CDL | `test_faults.py::test_dropped_pull_down_device_is_caught` | caught by logic.analyse: it refuses the cell (step logic), net Y floating at A1=1, A2=0, B1=1, a state where the kit's cell pulls Y down |
| `tests/faults/refine_settles_every_interval.patch` | refine() settles every interval it probes, whatever its candidate lines miss, so it inserts no line and a cell keeps the kit's grid alone | a copy of src/irva/refine.py | `test_signoff.py::test_fault_refinement_settling_every_interval_is_caught` | caught by the interpolation check (check 4): inv_1 keeps the kit's 7 loads and OpenSTA misses ngspice by more than max(5 %, 2 ps) at 7 of its check points (both edges), each in an interval refinement splits on the built inv_1 (loads 0.001 to 0.0234 pF, slews 0.0186 to 0.0966 ns), worst 3.40 at 0.41 ns, 8.48 fF; none outside them |
| `tests/faults/sg13g2_antennanp_dd0_area_doubled.patch` | sg13g2_antennanp's DD0 (the dpantenna diode from A to VDD) is 2.1 um wide in the kit's CDL, not 1.05 um (a and p with it), twice the area its model computes from l and w | a copy of the kit's CDL | `test_arcless_signoff.py::test_fault_antennanp_dd0_area_doubled_is_caught` | caught by the independent check (irva.signoff.independent), by the capacitance of pin A: 2.73 fF from the junctions' charges at DC against the 1.70 fF written (rise 2.62 against 1.67, fall 2.85 against 1.74), 38 % off against spec.toml's 2 %, and by its pin power, -1.13 fJ against -0.38 fJ, past 2 % of 5 fJ; nothing else |
| `tests/faults/sg13g2_tiehi_mp1_gate_on_vdd.patch` | sg13g2_tiehi's MP1 (the L_HI pull-up) has its gate on VDD in the kit's CDL, not on net3, so no device holds L_HI | a copy of the kit's CDL | `test_arcless_signoff.py::test_fault_tiehi_mp1_gate_on_vdd_is_caught` | caught by the independent check (irva.signoff.independent), by tiehi's function: written "1", its output pulled to ground through spec.toml's tie_load (1 MOhm) follows the pull (47 uV), so the cell holds no constant; with no output held, dont_use and dont_touch are wanted too, and its cell_leakage_power is 36.1 pW against the 58.0 written (the open output sits at VDD, where the off MP1's leakage drifts it: an operating point of the open cell alone would read 1); Irva's own characterisation of that netlist refuses the cell too (tests/test_arcless.py::test_a_tie_whose_output_nothing_drives_is_refused, step tie constant): pulled to ground through 1 MOhm, L_HI follows the pull |
| `tests/faults/solver_device_reads_25C_at_every_temperature.patch` | a device model (solver.device.DeviceModel) reads its tables' first temperature, 25 C, whatever temperature it is asked for, so the solver's 373 K solve runs on the 25 C tables | a copy of src/irva/solver/device.py | `test_solver.py::test_fault_room_temperature_tables_into_373K_is_caught` | caught by the solver's leakage check against ngspice at 373 K: every state of the 11 cells below ngspice's leakage (0.052 to 0.418 of it) and outside the bound max(5 %, 5 pA x VDD), the nearest nand3_1 with every input low at 11.6 x the bound |
| `tests/faults/solver_engine_swapped_output_edges.patch` | the solver engine (measure/solver.py) files each input edge's measurements under the other output edge, so an arc's `cell_rise` holds its falling output's delay and the load's rest is taken from the other rail | a copy of src/irva/measure/solver.py | `test_solver_engine.py::test_fault_swapped_output_edges_is_caught` | caught by the solver library's comparison with the ngspice path's inv_1: delay and transition outside max(5 %, 2 ps) |
| `tests/faults/solver_transient_half_the_load.patch` | the solver's transient takes half the load's current at each loaded net (the load's charge per step divided by 2), as though the output drove half its load | a copy of src/irva/solver/transient.py | `test_solver_transient.py::test_fault_half_the_load_is_caught` | caught by the solver check against ngspice at unseen points: inv_1's delay and transition outside max(5 %, 2 ps) |
| `tests/faults/solver_tables_swept_at_27C.patch` | the device tables' current sweeps run at 27 C (option temp=27), whatever temperature each table is filed under, so the tables the solver reads at 373 K are room-temperature ones | a copy of src/irva/solver/tables.py | `test_solver.py::test_fault_room_temperature_tables_into_373K_is_caught` | caught by the solver's leakage check against ngspice at 373 K: every state of the 11 cells below ngspice's leakage (0.056 to 0.424 of it) and outside the bound max(5 %, 5 pA x VDD), the nearest nand3_1 with every input low at 11.5 x the bound |

## What characterisation costs

`IRVA_JOBS=2 .venv/bin/python bench/session_cost.py SCRATCH --report reports/session_cost.txt`
runs the landed one-run-per-point path (Irva at cf3b73a, unpacked by `git archive`) and
this tree side by side on the proving set (the Makefile's `CELLS` and `OWN_CELLS`) at
tt, 1.20 V, 25 C, every arc, hidden power and leakage, the two taking turns cell by cell
with the same pool. Per cell and in total it prints wall time, CPU-seconds (user + sys
of the command and all it started), the table points written (every value of every
cell_rise … fall_power table, hidden power and unconditional tables included) and
CPU-seconds per point, then the largest difference between the two libraries per kind
(in units of max(0.1 %, 0.1 ps) for delay and transition, of 0.5 % for energies,
capacitances and leakage). A benchmark, not a test; `test_session_cost_against_one_run_per_point`
reads its report against spec.toml's `[session]`. On this machine, 2 pinned cores and 2
workers (while CI ran on the other 6):

    side      wall s     CPU s  points  CPU-s/point
    -----------------------------------------------
    old       1850.7    3664.1   23562       0.1555
    new        910.0    1725.2   23562       0.0732
    CPU-s per table point, old / new: 2.124
    wall time, old / new: 2.034

The proving set at one corner takes 910 s on 2 workers (1851 s by the old path); per
cell the ratio runs from 1.6 (irva_maj3) to 2.9 (inv_1). The 4 times of the specification
is not reached (`UNMET.md`): the hidden-power runs, a 10 ms transient per state and
slew, identical to the old path's to the last digit, are about a fifth of the new
path's CPU (a21oi_1 on one core: arcs 53 s, hidden power 14 s, leakage 0.1 s), and
the arcs' steps follow the truncation error, which the session does not change. Every
value is within the bounds of the old path's but 4 of the 9254 internal-power values
(inv_1 `fall_power` at 0.174 ns and 64.8–300 fF: 0.52–0.53 %, 1.05 of the bound),
where the old path's sum of samples was off: at 64.8 fF the old path gives 1.790 fJ,
the new 1.799 fJ, and runs of 0.1 ps steps 1.799 fJ (summed or integrated alike). Delay within 0.23 of the bound, transition 0.45,
hidden power 0.03, capacitance 0.03, leakage 0.001; no group written by one side
alone.

`make solver-cost` (`bench/solver_cost.py`) runs Irva's transient solver and the ngspice
path side by side on every full arc state at the kit's grid, both input edges (the
ngspice path as `irva characterize` takes it, one session per state on the pool; the
solver a state's points as one batch per input edge, in one process, BLAS on one
thread) and prints either side's CPU-seconds per table point, a point being one
(slew, load) of one state. On the proving set and maj3 (`make solver-cost` at 00431b2,
the tree clean, 2 workers for the ngspice side while other runs used the machine's other
cores; `reports/solver_cost.txt`): ngspice 0.719 CPU-s per point, the solver 0.395, a
ratio of 1.82, from 0.85 (buf_8) and 0.86 (mux2_1), where the solver is the slower, to
4.97 (nor4_1); the solver within 0.12 of the bound in delay, 0.20 in transition and 0.56
in internal energy of the ngspice path's at those points. The specification's 10 times
is not reached (`UNMET.md`). Per step the solver evaluates the device tables' splines
once per Newton iteration for every point and every finite-difference probe; batched
over 49 points a nand2_1 edge costs 67 ms per point, over 4 points 0.54 s (measured at
45df813).

`.venv/bin/python bench/cost.py SCRATCH [--cells CELL ...]` runs this tree alone on the
proving set with the pool of `nproc` workers (`IRVA_JOBS` overrides) and prints per
cell the wall time, CPU-seconds, ngspice sessions (one `ngspice.out` each), table
points and their ratios.

**Index refinement's cost.** With `--index both` it characterises each cell twice in
turn, on the kit's grid alone and refined, and prints the ratio and the ngspice points
refinement added. At 8244479 on 2 pinned cores and 2 workers (`reports/refine_cost.txt`,
while other runs used the other six cores): 1064 CPU-s and 563 s on the kit's grid,
1499 CPU-s and 800 s refined, **1.41 times the CPU** (per cell from 1.27, nor4_1, to
1.91, inv_1), for 1344 ngspice points added to
the kit grid's 2842 (a line of 7 to 10 points per state for each of the three lines
most arcs get: two loads and a slew); 31950 table values instead of 23562. The
interpolation report (`reports/interpolation.txt`) lists the added points per cell
and arc.

**The development set.** From each cell's `cell.json` (`reports/kit_tt.txt`, at df9f442,
`IRVA_JOBS=2 make -j4 kit` on 8 cores: four cells at a time, each on a pool of 2): the 32
cells of the development set took **2081 CPU-seconds** and **1215 s of wall time on 2
workers**, one cell after the other (428 ngspice sessions, 34296 table values; from 7.6
CPU-s, inv_4, to 256, nor4_2). With the proving set's 10 kit cells, the 42 took 3647
CPU-seconds and 2048 s on 2 workers (a221oi_1 alone 795 CPU-s). The same cells by the
same command at b0487d7, whose code differs only in the slow-node rule's rest, took 1699
CPU-seconds and 986 s (3139 and 1763 s for the 42): from run to run the figure moves by
that much on this machine.

### Device tables

`.venv/bin/python bench/device_tables.py SCRATCH [--geometry KEY ...]` builds each
geometry's tables twice, side by side in one run: as Irva does (one circuit per sweep)
and with every copy in one circuit, the same sweeps in the same order. It prints the
CPU-seconds of each and their ratio, and the largest difference between the two tables
per kind. A benchmark, not a test. On this machine:

    geometry                         per sweep s one circuit s  ratio
    -----------------------------------------------------------------
    sg13_lv_nmos_w740n_l130n_ng1            33.9          65.2   1.92
    sg13_lv_pmos_w1120n_l130n_ng1           34.1          68.0   1.99
    -----------------------------------------------------------------
    total                                   68.1         133.2   1.96
    largest difference between the two sides' tables: forward 2.17e-19 A, reverse 2.17e-19 A,
    slope 1.36e-17 A/V, diagonal 0 A, caps 0 F

Of the 34 CPU-seconds, about 27 are the 68,921 capacitance points (one `.ac` each; ngspice
spends most of an `.ac` of three devices on the analysis itself, not the devices), 7 the
currents at three temperatures. Printing the capacitance currents instead of appending a
raw file per point saved a quarter of the capacitance time (4.0 against 5.4 CPU-seconds
per 9,261 points, measured apart). The proving set's 13 geometries take about 8 CPU-minutes
(`make`), where the first build took about 25.

## Layout

Scripts are files: `src/irva/decks/*.sp` (ngspice; `check_*.sp` are the independent
check's own, `design_power*.sp` the design power check's, `bench_*.sp` a bench's), `src/irva/layout/*.tcl` (Magic), `sta/*.tcl` (OpenSTA), `yosys/*` (Yosys;
ABC maps with `map`: its default `&nf` mapper crashes on a library without a buffer,
and on the 11-cell library, which has one, gives larger netlists).
