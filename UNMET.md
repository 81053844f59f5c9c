# Unmet figures

Every figure the project does not meet yet, and every item of the specification not
built yet, is a row here. Its test (a row names a test, or a parametrized test for each
of its parameters) is marked expected-to-fail (strict) through this row and nothing
else, and only its assertion counts as the expected failure: a crash, a missing tool or
file, or a failed set-up fails the run. It measures the thing, so it fails until the thing
is built and met, and the row must go the moment it passes. Nothing else is skipped.
Accuracy gates (the kit's medians, the worst error at unseen points, timed paths) are
never rows: they fail CI when missed, and a cell whose model misses the kit's tables is
left out of the library written and stands here by name with its measured error: for
the libraries `make` writes (`signoff/accept.py`) through
`tests/test_accept.py::test_every_cell_is_in_its_library`, for the kit library `make kit`
writes through `tests/test_dev_set.py::test_kit_cell_left_out_within_the_shipped_bounds`.
`.ci/run` prints this file; `make release` is refused while it holds a row. The items of the specification are in
`tests/test_specification.py`, their bounds in `src/irva/signoff/spec.toml`.

| test id | figure wanted | figure measured | why |
|---|---|---|---|
| `tests/test_specification.py::test_solver_transient_at_unseen_points[sg13g2_a221oi_1]` | sg13g2_a221oi_1 (of the proving set) by Irva's transient solver against ngspice at 20 unseen (slew, load) points per arc, every arc and state, in `reports/solver_vs_ngspice.txt` (`make solver-check`): delay and transition worst case within max(5 %, 2 ps); its library by `irva characterize --engine solver` against the ngspice path's (`reports/solver_library.txt`) | the library: delay 0.122, transition 0.198 of the tolerance, kept by the shipped comparison (`make solver-library` at 00431b2); the check: not in the report (its other 10 cells are, all within) | the check of a221oi_1 (42 arc states and 59 hidden-power states, 4040 point-edges, ngspice one deck per point) has not run to its end: a first run stopped on the check's own fault in a later cell (mux2_1's partial side states, fixed in b4f90b7); a second was ended after 28 minutes in the solver's half, its 4040 ngspice decks not started |
| `tests/test_specification.py::test_solver_energy_at_unseen_points[sg13g2_a221oi_1]` | sg13g2_a221oi_1's internal and hidden energy by the solver against ngspice at the same points: within 5 % or 0.5 fJ per transition, worst case; its library's power, hidden power, leakage and capacitance against the ngspice path's | the library: power 0.592, hidden 0.045, leakage 0.010, capacitance 0.133 of the tolerance; the check: not in the report | as above |
| `tests/test_specification.py::test_solver_cost_against_ngspice` | the solver's speed, a benchmark figure read from its report: CPU-seconds per table point at least [solver] cpu_ratio (10) times below the ngspice path's, side by side on the proving set (`bench/solver_cost.py`, `reports/solver_cost.txt`, the command and the commit that ran it on its first line) | 1.82 times (`make solver-cost` at 00431b2 on the proving set and maj3: ngspice 0.719, the solver 0.395 CPU-s per (slew, load) point of a state, both edges; per cell from 0.85 (buf_8) and 0.86 (mux2_1) to 4.97 (nor4_1)) | the solver evaluates the device tables' splines in numpy once per Newton iteration for every point and finite-difference probe, a state's points batched per input edge (67 ms per point-edge over 49 points, 0.54 s over 4); batching every state and edge of a cell together, an analytic Jacobian and fewer spline calls per step are not built |
| `tests/test_specification.py::test_three_state_cells_are_analysed` | `irva arcs` on ebufn_2/4/8 and einvn_2/4/8 gives the kit's function, three_state condition and timing groups (combinational, three_state_enable, three_state_disable, each with the kit's sense) | refused: "sg13g2_ebufn_2: logic: net Z floats at A=0, TE_B=1 (not static CMOS)" | the logic refuses every net that floats; a three-state output (floating exactly where an enable pin says) is not built |
| `tests/test_specification.py::test_ebufn_2_enable_and_disable_arcs_against_the_kit` | sg13g2_ebufn_2 in the merged library: Z three-state on TE_B, A->Z combinational, TE_B->Z three_state_enable and three_state_disable with the kit's sense and index; median error per timing_type within 25 % delay and slew, 40 % power | not built: sg13g2_ebufn_2 is not in the merged library | three-state logic, the enable (precharged output) and disable (pull network) measurements and their load index (drive-scaled template plus the output pin's capacitance) are not built |
| `tests/test_specification.py::test_three_state_fault_is_caught` | planted faults in ebufn_2 (enable and disable swapped; Z1 and Z0 swapped) caught by value by the independent check | not built: no sg13g2_ebufn_2 in the merged library | the independent check has no three-state entries yet |
| `tests/test_specification.py::test_leakage_surface_off_the_design` | per-state leakage response surface (central composite rotatable design in supply and temperature, 1.08-1.65 V, -40-125 C) of nand2_1 and a21oi_1 against ngspice at 12 points off the design inside the rotatable circle: RMS within 5 %, worst within 10 % per state; `--at 1.20 25` gives `irva leakage`'s states | not built: `irva surface` is no command ("invalid choice: 'surface'") | the design, the fit and the command are not written (leakage by Newton converges at the eight conditions of spec.toml's [conditions]; the design's other points are not run) |
| `tests/test_specification.py::test_fault_ff_surface_applied_as_tt_is_caught` | planted fault: a surface fitted at mos_ff, applied as tt, fails the check | not built: `irva surface` is no command | as above |
| `tests/test_specification.py::test_session_cost_against_one_run_per_point` | a benchmark figure read from its report: CPU-seconds per table point at least 4 times below one ngspice run per point, side by side on the proving set (`reports/session_cost.txt`, written by `IRVA_JOBS=2 .venv/bin/python bench/session_cost.py SCRATCH --report reports/session_cost.txt` at 68790bf against cf3b73a, as its first line says), every value within max(0.1 %, 0.1 ps) of the old path's (energies, capacitances, leakage 0.5 %) | 2.12 times (old 0.1555, new 0.0732 CPU-s per point; 1851 s and 910 s on 2 workers); delay within 0.23 of the bound, transition 0.45, hidden power 0.03, leakage 0.001, capacitance 0.03; internal power 1.05: inv_1 fall_power at 0.174 ns, 64.8-300 fF, 4 of 9254 values 0.52-0.53 % above the old path's | the session saves ngspice's start per point and the step rule a heavy load's 5 ps tail, but the hidden-power runs (10 ms per state and slew, unchanged to the last digit) are about a fifth of the CPU and the arcs' steps follow the truncation error; the 4 internal-power values are the old path's error (a sum of samples, 0.48 % under runs of 0.1 ps steps there), which the integrators correct (0.05 % from them) |
| `tests/test_dev_set.py::test_kit_cell_left_out_within_the_shipped_bounds` | cells left out of the kit library, by name: sg13g2_nor4_2 (development set), in it once every arc class's median against the kit's typ tables is within spec.toml's [shipped.plain] bound (power 40 %); `make kit` leaves it out until then | power median 41.03 % (nor4_2, 392 points); delay, slew, hidden and leakage within (`reports/kit_tt.txt`, `IRVA_JOBS=2 make -j3 kit` at 97fd1fd) | the kit divides a cycle's internal energy between the rising and the falling edge otherwise than Irva, which gives each edge half the supply's charge: nor4_2's `rise_power` is 37 % under the kit's and its `fall_power` 67 % over it while their sum over a cycle is within 7 % (`reports/power_convention.txt` measured each candidate split against the kit's tables; none of them is the kit's); nand2b_1, left out before on the same gate (53.7 %), is in since its input stage's energy is the pin's (11.4 %) |
| `tests/test_accept.py::test_every_cell_is_in_its_library[irva_arcless_tt_1p20V_25C.lib-sg13g2_antennanp]` | sg13g2_antennanp (CI's sample of the cells without logic arcs) in `build/irva_arcless_tt_1p20V_25C.lib`, in it once its shipped comparison meets spec.toml's [shipped.plain] bounds: leakage median over its 2 states within 25 % | leakage median 1180 % (A: 101.97 pW against the kit's 4.32; !A: 0.00432 pW against 4.32); its pin's hidden power within (39.0 %, bound 40 %); `build/every/irva_arcless_tt_1p20V_25C.lib.left_out.txt` | the kit writes 4.32 pW in either state, which is not the diodes' current on the kit's models: with A high the dantenna (A to VSS) carries 85 pA, the soft-breakdown tail of its darea model (ibv, nbv 48.9), with A low the dpantenna 3.6 fA (the independent check's own operating points agree within 0.001 %) |
