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

`.ci/run` runs `make test` and prints `UNMET.md`, the list of figures the project
does not meet yet.

`make` writes:

| file | what |
|---|---|
| `build/cells/<cell>__tt_1p20V_25C.lib` | one library per cell, from the kit's CDL |
| `build/irva_tt_1p20V_25C.lib` | the merged library: sg13g2_inv_1, sg13g2_nand2_1, sg13g2_a21oi_1 |
| `build/extracted/sg13g2_a21oi_1.pex.spice` | a21oi_1 extracted from the kit's GDS by Magic (C to substrate, `cthresh 0`) after Netgen LVS against the CDL |
| `build/irva_extracted_tt_1p20V_25C.lib` | the library characterised from that extracted netlist |

`make samples` copies the two merged libraries to `samples/`, where the committed
copies live.

## Command line

    irva arcs NETLIST --cell NAME [--json]      # function, arcs, when, leakage states; no simulation
    irva characterize NETLIST --cell NAME [--corner tt] [--vdd 1.20] [--temp 25] --out DIR
                                                # writes DIR/NAME__tt_1p20V_25C.lib
    irva merge FILE... --out LIB                # one library from per-cell files of one corner
    irva extract CELL --out DIR                 # Magic extraction + Netgen LVS of a kit cell

Bad input (a malformed netlist, a missing pin, an unknown kit, a failed or
unmeasured ngspice run) ends with `irva: error: <cell>: <step>: <what>` and exit
status 2; files are written through a temporary name, so nothing already written
is lost or left half-written.

## Needs

- Python 3.11 (`python3.11`); `make` installs numpy, scipy, sympy, networkx and
  pytest into `.venv`. Liberty is read and written by Irva's own small reader and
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
- **Grid and thresholds** come from the header of the kit's
  `sg13g2_stdcell_typ_1p20V_25C.lib` (units, 20/80 % slew thresholds,
  `slew_derate_from_library`, the 7×7 templates and their indices); none of its
  tables is read except by the comparison check.
- **Arc transient** (`decks/arc.sp`): a linear input ramp whose 20–80 % time is the
  index slew (times the derate), rising then falling, side inputs held, the load
  through a 0 V source. Delay 50 %→50 %, transition 20→80 % of the output. The step
  is bounded by `max_step` (1/20 of the ramp, 1/40 of the output edge): against
  0.1 ps runs it keeps delay within 0.1 ps and energy within 0.5 %.
- **Energy**: over each transition the cell moves charge Q_vdd out of VDD and Q_vss
  into VSS; the supply energy of the transition is VDD·(Q_vdd+Q_vss)/2, which over
  a rise-and-fall cycle is exactly what the supply delivers. The load's share is
  ½·C·VDD² on either edge; the rest is `rise_power`/`fall_power` (pJ). A test checks
  supply = internal + the load's energy measured on the capacitor within 1 % on
  every sampled point.
- **Pin capacitance**: the charge the input source delivers over each edge / VDD,
  averaged over all arcs and grid points; the ranges are its min and max.
- **Leakage** (`decks/leakage.sp`): per input state, the power delivered by VDD and
  by the input sources (gate leakage); `cell_leakage_power` is their mean.
- One folder per ngspice run, the kit's `.spiceinit` plus `set num_threads=1`, a
  process pool of `nproc` workers (`IRVA_JOBS` overrides).

## Sign-off checks (tests) and what they measured

| check | test | figure |
|---|---|---|
| strict reading, OpenSTA reads every Liberty, SPEF, SDF clean | `test_signoff.py`, `test_sta.py` | no problem, no Warning/Error |
| Yosys maps `tests/cases/cmp4.v`, `add4.v` with the library alone, SAT-proven equal to RTL | `test_yosys.py` | proven |
| vs shipped typ tables, plain netlists (bound 25/25/40 %) | `test_against_shipped_tables` | median delay 3.8 %, slew 3.8 %, power 15 % |
| vs shipped typ tables, extracted a21oi_1 (bound 10/10/40 %) | same | median delay 3.8 %, slew 3.6 %, power 16 % |
| OpenSTA interpolation vs ngspice, 20 off-grid points per arc | `test_interpolation_*` | **unmet**, see `UNMET.md` |
| 6-stage chain with SPEF, OpenSTA vs ngspice (10 %) | `test_chain_within_tolerance` | −1.7 % rise, −1.6 % fall |
| planted faults: rise/fall swap, unit ×1000, wrong sense, doubled length | `test_fault_*` | all caught |

Reports: `reports/shipped_compare*.txt` (histograms per arc class),
`reports/interpolation.txt`, `reports/path_check.txt`.

## Layout

Scripts are files: `src/irva/decks/*.sp` (ngspice), `src/irva/layout/*.tcl` (Magic),
`sta/*.tcl` (OpenSTA), `yosys/*` (Yosys; ABC maps with `map` because its default
`&nf` mapper crashes on a library without a buffer).
