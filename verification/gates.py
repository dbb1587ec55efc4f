"""The gates registered so far (not yet every gate of the library) and the tests that prove each fails just past its
limit (and passes just inside).

One row per gate side: the gate, its limit (read from tech/signoff.py or tech/template.py, never typed
twice), the check that applies it, the side or kind proven, and the test(s) by file::function.
flow/report.py renders this table into docs/report.md; tests/test_gates_registry.py checks that every
named test exists and that docs/report.md shows this table as it is.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech"))
import signoff as S  # noqa: E402
import template as T  # noqa: E402

STEP = f"one grid step ({T.GRID} um)"
NUM = "tests/test_gates_numeric.py"
TPL = "tests/test_template_deck.py"
MUT = "tests/test_mutations.py"
DRC = "tests/test_drc_runner.py"
DEMO_U = "tests/test_demo_units.py"
DEMO = "tests/test_demo.py"
CFIG = "tests/test_compressor_figures.py"
DSF = "tests/test_datasheet_figures.py"


def _g(gate, limit, check, side, *tests):
    return dict(gate=gate, limit=limit, check=check, side=side, tests=list(tests))


LIBC = "tests/test_libcheck.py"
LIBJ = "verification/libcheck/lcjudge.py"

GATES = [
    # --- functional simulation of the extracted cells
    _g("sim level high", f">= {S.LEVEL_HIGH} VDD", "verification/sim/run_sim.py level_ok",
       "0.79 VDD fails, 0.80 and 0.81 pass, typ and slow", f"{NUM}::test_level_judge", f"{NUM}::test_sim_levels_end_to_end"),
    _g("sim level low", f"<= {S.LEVEL_LOW} VDD", "verification/sim/run_sim.py level_ok",
       "0.21 VDD fails, 0.20 and 0.19 pass, typ and slow", f"{NUM}::test_level_judge", f"{NUM}::test_sim_levels_end_to_end"),
    # --- characterization and Liberty
    _g("Liberty vs re-simulation", f"{S.RESIM_TOL:.0%} of the simulation", "characterization/resim.py judge",
       "cell_rise, cell_fall, rise/fall_transition, Liberty above and below: 10.5 % fails, 9.5 % passes",
       f"{NUM}::test_resim_judge", f"{NUM}::test_resim_end_to_end", "tests/test_liberty.py::test_mutation_halved_delay_is_caught"),
    # --- the independent Liberty check (verification/libcheck): its own parser, decks and judge
    _g("Liberty timing vs independent simulation", f"{S.LIBCHECK_TIMING_TOL:.0%} of the simulation, every `when` state "
       "and the default (= worst state)", f"{LIBJ} judge_timing",
       "each of cell_rise/fall, rise/fall_transition above and below: 1.05 x tol fails, 0.95 x passes; a table x2, "
       "cell_rise <-> cell_fall swapped, the default = MIN of its states fail",
       f"{LIBC}::test_timing_tolerance_just_past", f"{LIBC}::test_damaged_timing_table_doubled",
       f"{LIBC}::test_damaged_rise_fall_swapped", f"{LIBC}::test_damaged_default_is_min",
       f"{LIBC}::test_judge_limits_are_inclusive", f"{LIBC}::test_committed_liberty_passes"),
    _g("Liberty timing_sense", "the direction the output moves in every simulated state (non_unate: states differ)",
       f"{LIBJ} judge_sense", "each `when` group's sense swapped fails; a unate default over states of both senses fails",
       f"{LIBC}::test_damaged_sense_swapped"),
    _g("Liberty `when` coverage", "every pair's `when` groups hold in sensitizing states only and cover them all",
       f"{LIBJ} judge_when", "a group moved onto a state that does not toggle the output (leaving one uncovered) fails",
       f"{LIBC}::test_damaged_when_coverage"),
    _g("Liberty internal power vs independent simulation", f"{S.LIBCHECK_POWER_TOL:.0%} of the simulation (floor "
       f"{S.LIBCHECK_POWER_FLOOR} x C_in VDD^2), summed over the toggling outputs", f"{LIBJ} judge_power",
       "rise and fall power above and below: 1.05 x tol fails, 0.95 x passes; each output's table x the number of "
       "toggling outputs (the cell's energy counted per output) fails",
       f"{LIBC}::test_power_tolerance_just_past", f"{LIBC}::test_damaged_power_not_split",
       f"{LIBC}::test_judge_limits_are_inclusive"),
    _g("Liberty pin capacitance vs independent simulation", f"{S.LIBCHECK_CAP_TOL:.0%} of the simulated mean; ranges "
       "= simulated min/max", f"{LIBJ} judge_capacitance",
       "rise and fall above and below: 1.05 x tol fails, 0.95 x passes; x2 fails (also through the CLI: exit 1)",
       f"{LIBC}::test_capacitance_tolerance_just_past", f"{LIBC}::test_damaged_capacitance_and_leakage",
       f"{LIBC}::test_cli_exits_1_on_a_damaged_file", f"{LIBC}::test_judge_limits_are_inclusive"),
    _g("Liberty leakage vs independent simulation", f"{S.LIBCHECK_LEAK_TOL:.0%} of the simulated state (floor "
       f"{S.LIBCHECK_LEAK_FLOOR * 1e12:g} pW)", f"{LIBJ} judge_leakage",
       "one state above and below: 1.05 x tol fails, 0.95 x passes; one state x2 fails",
       f"{LIBC}::test_leakage_tolerance_just_past", f"{LIBC}::test_damaged_capacitance_and_leakage",
       f"{LIBC}::test_judge_limits_are_inclusive"),
    # docs/datasheets re-derived by libcheck's own decks (issue 12): nt_xor2_1, nt_mux2_1, nt_nand2_1, typ and slow
    _g("datasheet figures vs independent simulation", f"{S.DATASHEET_FIGURE_TOL:.0%} of the re-simulation beyond the "
       "printing's half step (delays/transitions = worst sensitizing state, energy = mean of states and edges, leakage, "
       "pin capacitance; at the page's stated point)", "verification/libcheck/datasheet_figures.py agrees",
       "delay, transition, energy, leakage, capacitance above and below: 1.05 x tol fails, 0.95 x passes; the half "
       "step likewise; a delay x2, rise <-> fall swapped, the best state for the worst, energy/leakage/capacitance x2, "
       "the stated point changed, a row missing fail",
       f"{DSF}::test_just_past_the_tolerance", f"{DSF}::test_agrees_just_past_the_tolerance",
       f"{DSF}::test_printing_allowance_just_past", f"{DSF}::test_damaged_page_is_caught",
       f"{DSF}::test_damaged_page_fails_the_cli", f"{DSF}::test_committed_pages_are_rederived"),
    _g("Liberty regenerated equals committed", "REGEN_TOL 2e-3 (views/lib/make_liberty.py), floor 1e-6",
       "views/lib/make_liberty.py same_number", "+-1.05 x tol fails, +-0.95 x passes, both signs; the floor likewise",
       f"{NUM}::test_regen_judge", f"{NUM}::test_regen_judge_at_the_limit_and_the_floor", f"{NUM}::test_regen_end_to_end"),
    _g("netlist fingerprint", "FINGERPRINT_TOL 1e-3 (characterization/spice.py) on the R and C sums; structure exact",
       "views/lib/libchecks.py fingerprint_mismatch", "R and C sums +-1.05 x tol fail, +-0.95 x pass; changed structure fails",
       f"{NUM}::test_fingerprint_judge", f"{NUM}::test_fingerprint_judge_structure", f"{NUM}::test_fingerprint_end_to_end"),
    _g("Liberty `when` states share a group", "every table number within MERGE_TOL = char.VAL_TOL "
       "(views/lib/make_liberty.py, 5 %) of the other states' (complete linkage, same sense)",
       "views/lib/make_liberty.py merge_states", "every timing and power table 1.05 x tol apart stays two groups, "
       "0.95 x merges; other senses never merge; a chain a~b~c with a, c apart keeps c out",
       "tests/test_liberty_writer.py::test_timing_merge_at_the_tolerance",
       "tests/test_liberty_writer.py::test_power_merge_at_the_tolerance",
       "tests/test_liberty_writer.py::test_other_senses_never_share_a_timing_group",
       "tests/test_liberty_writer.py::test_merge_is_complete_linkage"),
    _g("delay and transition grow with the load", "strictly increasing along every table row",
       "views/lib/libchecks.py non_increasing_steps", "an equal step fails, the smallest printed step passes",
       f"{NUM}::test_monotone_judge", f"{NUM}::test_monotone_end_to_end"),
    _g("characterization output settled", f"within {S.SETTLE_TOL} VDD of the rail at a window's end",
       "characterization/spice.py settled", "both rails, above and below, typ/slow/fast: 0.021 VDD fails, 0.019 passes",
       f"{NUM}::test_settle_judge", f"{NUM}::test_settle_end_to_end"),
    _g("leakage settled", f"two windows within {S.LEAK_SETTLED:.0%} (floor {S.LEAK_SETTLED_ABS} pW)",
       "characterization/spice.py leak_settled", "+-1.05 x fails, +-0.95 x passes, relative and floor",
       f"{NUM}::test_leak_settled_judge", f"{NUM}::test_leak_settled_end_to_end"),
    _g("Cout independent of Cin", f"CO keeps its value and moves < {S.COUT_EXCURSION} VDD at a CI toggle",
       "compressors/bench.py co_at_ci_toggle", "0.101 VDD fails, 0.099 passes, CO at 0 and 1, up and down; a flip fails",
       f"{NUM}::test_cout_judge", f"{NUM}::test_cout_judge_flip", f"{NUM}::test_cout_end_to_end"),
    # docs/compressors.md re-derived independently (issue 12): nt_c42cfa_1 re-simulated by its own decks
    _g("compressor doc: worst delay and 1 MHz power", f"within {S.DOC_FIGURE_TOL:.0%} of the re-simulation (typ)",
       "verification/libcheck/compressor_figures.py rel_ok",
       "1.05 x tol above and below fails, 0.95 x passes (delay, power); delay x2, power x2 and /2 fail",
       f"{CFIG}::test_just_past_each_tolerance", f"{CFIG}::test_damaged_doc_is_caught",
       f"{CFIG}::test_committed_doc_is_rederived"),
    _g("compressor doc: worst path name", "exactly the re-derived output that crossed last and its edge",
       "verification/libcheck/compressor_figures.py judge", "another output, the other edge fail",
       f"{CFIG}::test_damaged_doc_is_caught"),
    _g("compressor doc: output levels", f"verdicts and full-swing flags exact; worst S/C/CO at slow within "
       f"{S.DOC_LEVEL_TOL} VDD", "verification/libcheck/compressor_figures.py abs_ok",
       "1.05 x tol above and below fails, 0.95 x passes (worst high, worst low); a verdict, a flag, a level flipped fail",
       f"{CFIG}::test_just_past_each_tolerance", f"{CFIG}::test_damaged_doc_is_caught"),
    # --- row template deck
    _g("R1 rail width", f"{T.RAIL_W} um (template RAIL_W)", "verification/template/template.drc R1",
       f"{STEP} wider and narrower at either edge, VSS and VDD; the same edit of 0 passes",
       f"{TPL}::test_one_grid_step_past_the_gate_fails", f"{TPL}::test_same_edit_at_the_gate_value_passes"),
    _g("R1 rail centre", f"y = 0 and {T.ROW_HEIGHT} um", "template.drc R1",
       f"{STEP} off-centre either way, VSS and VDD", f"{TPL}::test_one_grid_step_past_the_gate_fails"),
    _g("R1 Metal1 inside the cell", "prBoundary widened by the rails", "template.drc R1",
       f"{STEP} outside", f"{TPL}::test_one_grid_step_past_the_gate_fails", f"{TPL}::test_same_edit_at_the_gate_value_passes"),
    _g("R1 rail pin and label", "Metal1.pin over the rail, VDD/VSS text", "template.drc R1",
       "pin missing, label missing (VSS and VDD)", f"{TPL}::test_rail_pin_or_label_missing_fails_R1"),
    _g("R2 pin on a Metal2 track", f"a Via1 landing centred on x = k * {T.M2_PITCH} um", "template.drc R2",
       "pin shifted by its measured slack passes, one grid step further fails, +x and -x (Metal1 and Metal2)",
       f"{TPL}::test_R2_pin_shifted_by_its_slack_passes", f"{TPL}::test_R2_pin_one_grid_step_past_its_slack_fails",
       f"{TPL}::test_pin_off_track_caught_by_R2", f"{TPL}::test_m2_pin_off_track_caught_by_R2"),
    _g("R3 NWell and pSD lower edge", f"y = {T.WELL_EDGE} um (template WELL_EDGE)", "template.drc R3",
       f"{STEP} down and up, NWell and pSD; 0 passes", f"{TPL}::test_one_grid_step_past_the_gate_fails",
       f"{TPL}::test_same_edit_at_the_gate_value_passes"),
    _g("R4 height and origin", f"{T.ROW_HEIGHT} um at (0, 0)", "template.drc R4",
       f"height {STEP} taller and shorter, origin {STEP} in x and y", f"{TPL}::test_one_grid_step_past_the_gate_fails",
       f"{TPL}::test_same_edit_at_the_gate_value_passes"),
    _g("R4 width", f"a multiple of the site {T.SITE_W} um", "template.drc R4",
       f"{STEP} wider and narrower, half a site wider", f"{TPL}::test_width_not_site_multiple_caught_by_R4"),
    _g("R5 tap distance", f"every transistor Activ within {T.LU_MAX} um of a tie (LU.a/LU.b)", "template.drc R5",
       "an inverter one site past fails (n and p), the last site inside passes; distances measured",
       f"{TPL}::test_R5_one_site_either_side_of_LU_MAX", f"{TPL}::test_R5_at_the_tap_pitch_limit",
       f"{TPL}::test_array_without_taps_caught_by_R5", f"{TPL}::test_wide_cell_without_its_inner_tie_caught_by_R5"),
    # --- kit DRC and LVS
    _g("kit DRC spacing in a cell", "M1.b 0.18, Gat.b 0.18, Act.b 0.21 um (kit JSON = tech/template.py)",
       "verification/drc/run_drc.py kit_drc", f"a gap {STEP} below the rule fails naming exactly that rule; at the rule passes",
       f"{MUT}::test_spacing_cut_caught_by_kit_drc", f"{MUT}::test_spacing_at_rule_passes_kit_drc",
       f"{MUT}::test_spacing_rules_are_the_kits"),
    _g("kit DRC on the abutment array", f"M1.b {T.M1_S} (as in a cell: kit JSON = tech/template.py)", "verification/drc/run_drc.py (ARRAY_k parts)",
       f"one placement's gap {STEP} below fails the array verdict naming M1.b; at the rule passes",
       f"{MUT}::test_array_instance_spacing_cut_caught_by_array_drc"),
    _g("kit DRC on the routed block", "Mn.b 0.21 um (Metal2)", "demo/run_demo.py drc stage (kit_drc)",
       "a Metal2 gap of 0.205 fails naming M2.b, a 0.21 gap in the same run is clean",
       f"{DEMO}::test_kit_drc_fails_one_grid_step_inside_metal2_space", f"{DEMO_U}::test_metal2_gaps_one_grid_step_inside_the_rule"),
    _g("kit antenna rule", "Ant.b ratio 200 (kit JSON)", "kit_drc --antenna",
       "a Metal2 plate on a gate input at ratio 200.09 fails, one grid step smaller (199.88) passes",
       f"{MUT}::test_antenna_ratio_one_grid_step_either_side_of_ant_b"),
    _g("kit DRC run complete", "every deck (main, antenna, maximal) started, finished, raised nothing",
       "verification/drc/run_drc.py deck_problems", "a crash in each deck fails every cell and the array naming it; "
       "the unbroken copy passes; --mp above 1 exits 0 on a crash and is still caught",
       f"{DRC}::test_crashed_deck_fails_every_cell_and_the_array", f"{DRC}::test_copied_kit_unbroken_passes",
       f"{DRC}::test_kit_drc_names_a_crashed_deck",
       f"{DRC}::test_kit_runner_with_mp_exits_0_on_a_crashed_deck_but_deck_problems_names_it"),
    _g("kit LVS device width", "exact (the kit deck sets no MOS tolerance)", "verification/lvs/run_lvs.py",
       f"hand CDL w {STEP} wider and narrower fails, the drawn width {STEP} wider and narrower fails",
       f"{MUT}::test_hand_cdl_width_one_grid_step_off_caught_by_lvs",
       f"{MUT}::test_layout_width_one_grid_step_off_caught_by_lvs"),
    # --- the demo's sign-off (tech/signoff.py)
    _g("demo SDC", f"period {S.SDC['period']} ns, in/out delay {S.SDC['input_delay']}/{S.SDC['output_delay']} ns, "
       f"input transition {S.SDC['input_transition']} ns, load {S.SDC['output_load']} pF, derates "
       f"{S.DERATES['early']}/{S.DERATES['late']}", "demo/timing.py sdc_mismatches, derate_mismatches",
       "each number one step off (period 10.5, delays +-0.005, transition 0.085, load 0.0055, derates 0.95/1.05) is "
       "caught; the SDC ORFS wrote and OpenSTA applied equals the spec",
       f"{DEMO_U}::test_damaged_sdc_is_caught", f"{DEMO_U}::test_demo_sdc_is_signoff_and_opensta_applies_it",
       f"{DEMO}::test_opensta_applies_the_signoff_sdc", f"{DEMO}::test_damaged_sdc_caught"),
    _g("STA max slew", f"{S.MAX_TRANSITION} ns (Liberty default_max_transition = signoff.MAX_TRANSITION)",
       "demo/timing.py read_checks (report_check_types)", "1.505 ns fails, 1.495 passes; the check must report",
       f"{DEMO_U}::test_limit_checks_fail_one_step_past", f"{DEMO_U}::test_limit_checks_must_run",
       f"{DEMO_U}::test_liberty_default_max_transition_is_signoff",
       f"{DEMO}::test_limit_checks_run_and_pass_with_the_liberty_limits"),
    _g("STA max capacitance", "each output pin's Liberty max_capacitance (its largest characterized load)",
       "demo/timing.py read_checks (report_check_types)", "0.5 fF past fails (read from the worst slack), 0.5 fF inside passes",
       f"{DEMO_U}::test_limit_checks_fail_one_step_past", f"{DEMO}::test_limit_checks_run_and_pass_with_the_liberty_limits"),
    _g("corner-RC pairs", f"every corner timed with {S.RCX_RULES} (the kit's one OpenRCX set, nominal)",
       "demo/timing.py, run_demo.py corner_rc", "a second RC model or no log fails; the routed run's pairs equal the spec",
       f"{DEMO_U}::test_rcx_used_reads_the_orfs_log", f"{DEMO}::test_corner_rc_pairs"),
    _g("critical path SPICE vs STA", f"{S.PATH_SPICE_TOL:.0%} of the STA arrival", "demo/timing.py path_spice_verdict",
       "10.5 % above and below fails, 9.5 % and 10.0 % pass", f"{DEMO_U}::test_path_spice_tolerance_both_sides",
       f"{DEMO}::test_spice_within_tolerance"),
    _g("routed block multiplies", "65536 of 65536 products", "demo/run_demo.py exhaustive (Icarus)",
       "a compressor's S and C swapped fails; a routed via removed fails LVS", f"{DEMO}::test_mutations_caught"),
    # docs/multiplier.md re-derived by independent simulations of the routed blocks (issue 12)
    _g("demo block power: Liberty power model", f"OpenSTA with the ngspice run's own toggles within {S.BLOCK_POWER_TOL:.0%} "
       "of ngspice (routed multiplier, typ)", "verification/libcheck/block_power.py power_verdict",
       "1.05 x tol above and below fails, 0.95 x passes; internal power x2, x1.5 (the old double count), /2 fail",
       "tests/test_block_figures.py::test_power_judge_at_its_limit", "tests/test_block_figures.py::test_liberty_power_damaged_fails",
       "tests/test_block_figures.py::test_liberty_power_model_vs_spice"),
    _g("demo doc: power typ (mW)", f"within {S.DOC_POWER_TOL:.0%} of ngspice of the routed multiplier at the doc's activity",
       "verification/libcheck/block_power.py power_verdict", "1.05 x tol above and below fails, 0.95 x passes; "
       "the doc's figure x2 and /2 fail", "tests/test_block_figures.py::test_power_judge_at_its_limit", "tests/test_block_figures.py::test_doc_power_damaged_fails",
       "tests/test_block_figures.py::test_doc_power_rederived"),
    _g("demo block power converged", f"OpenSTA/ngspice of the window's halves within {S.POWER_HALVES_TOL:.0%}",
       "verification/libcheck/block_power.py halves_verdict", "1.05 x tol apart either way fails, 0.95 x passes",
       "tests/test_block_figures.py::test_halves_judge_at_its_limit", "tests/test_block_figures.py::test_comparison_converged"),
    _g("demo doc: critical path SPICE (typ)", f"within {S.BLOCK_PATH_TOL:.0%} of the slowest real vector in ngspice "
       "of the whole routed block", "verification/libcheck/block_path.py path_verdict",
       "1.05 x tol above and below fails, 0.95 x passes; the doc's number x2 fails", "tests/test_block_figures.py::test_path_judge_at_its_limit",
       "tests/test_block_figures.py::test_doc_path_spice_damaged_fails", "tests/test_block_figures.py::test_doc_path_spice_rederived"),
    # --- PCells
    _g("PCell device widths", f"{T.W_MIN} .. {T.WN_MAX} (n) / {T.WP_MAX} (p) um on the {T.GRID} um grid",
       "pcells/primitives.py", f"{STEP} below the minimum and above the maximum of every width parameter; the ends pass",
       "tests/test_pcells.py::test_width_one_grid_step_past_each_end_raises", "tests/test_pcells.py::test_width_at_each_end_passes"),
    _g("PCell fingers", "1 .. 8", "pcells/primitives.py inverter", "0 and 9 fail, 1 and 8 pass",
       "tests/test_pcells.py::test_inverter_fingers_ends"),
    # --- views
    _g("LEF pins equal the layout pins", f"exact, to one database unit ({T.DBU} um)", "views/checks.py lef_vs_gds",
       "every signal pin rectangle moved one dbu in +x, -x, +y, -y", "tests/test_views.py::test_mutation_lef_pin_moved_one_dbu_is_caught"),
    _g("Liberty density", f"bytes per timing or internal_power group <= {S.LIB_BYTES_PER_GROUP_VS_KIT:g} x the kit's "
       "sg13g2_stdcell file of the same corner", "views/lib/libchecks.py size_verdict (make lib, libchecks.py sizes)",
       "each corner alone at its byte limit passes, one byte more fails while the others pass; the same bytes over one "
       "group fewer fails; a file with no group, missing, empty or not text fails; no kit stops naming it",
       "tests/test_view_size.py::test_one_corner_just_past_its_bytes_fails_the_others_pass",
       "tests/test_view_size.py::test_one_group_fewer_at_the_same_size_fails",
       "tests/test_view_size.py::test_limit_is_inclusive_and_judged_exactly",
       "tests/test_view_size.py::test_a_liberty_that_cannot_be_judged_fails",
       "tests/test_view_size.py::test_without_the_kit_the_check_stops_naming_it",
       "tests/test_view_size.py::test_committed_views_meet_their_size_figures"),
    _g("LEF size", f"<= {S.VIEW_MAX_BYTES} bytes", "views/lib/libchecks.py lef_size_verdict (make lef, libchecks.py sizes)",
       "at the limit passes, one byte more fails, a missing LEF fails", "tests/test_view_size.py::test_lef_just_past_its_size_fails"),
    # --- set-up and release
    _g("process kit present", "PDK_ROOT/NT_KIT is a folder", "flow/common.py need_kit, scripts/setup.sh",
       "a kit named nokit stops every driver naming it", "tests/test_kit_name.py::test_wrong_kit_name_stops_naming_it"),
    _g("no release while a figure is unmet", "docs/unmet.md holds no row", "flow/release.py",
       "a row refuses, an empty list packs", "tests/test_unmet.py::test_release_refused_while_the_list_holds_a_row",
       "tests/test_unmet.py::test_release_packs_the_library_when_nothing_is_unmet"),
    # --- checks that fail what they cannot check: the cell table's cells in resim and libcheck, the unmet list's form
    _g("resim checks every core cell of the table", "every kind \"core\" row of cells/celltable.py in the Liberty, "
       "once, with a timing group whose side inputs are definite", "characterization/resim.py structure (run, check_cell)",
       "a core cell removed, its timing groups removed, or left with default arcs only fails (no ngspice); every "
       "other cell still checked; the CLI exits 1",
       "tests/test_liberty.py::test_resim_fails_a_core_cell_missing_from_the_liberty",
       "tests/test_liberty.py::test_resim_fails_a_core_cell_without_timing_groups",
       "tests/test_liberty.py::test_resim_fails_a_cell_left_with_default_arcs_only",
       "tests/test_liberty.py::test_resim_structure_of_the_committed_liberty"),
    _g("libcheck checks every core cell of the table", "every kind \"core\" row of cells/celltable.py in the Liberty, "
       "once, with timing groups, its pins and no other, each with its direction", f"{LIBJ} judge_structure",
       "a cell removed, its timing groups removed, an input or output pin removed, a direction garbled fail "
       "(structure line FAIL, not simulated, exit 1); the other cells still go to the simulation",
       f"{LIBC}::test_garbled_structure_fails", f"{LIBC}::test_garbled_cells_fail_make_libcheck_without_simulation",
       f"{LIBC}::test_garbled_cells_fail_the_cli_exit_code", f"{LIBC}::test_committed_liberty_structure_passes"),
    _g("libcheck structural entries", "every input: capacitance, rise_capacitance, fall_capacitance, each a number "
       "> 0; every output: the table's function (every input vector), a timing and an internal_power group per input "
       "it depends on", f"{LIBJ} judge_structure, judge_capacitance",
       "each capacitance removed, 0, negative or garbled fails, 1e-07 passes; a function removed, inverted or "
       "reading another pin fails; one arc's timing or internal_power removed fails; a missing capacitance fails "
       "the simulated check too", f"{LIBC}::test_garbled_structure_fails",
       f"{LIBC}::test_capacitance_just_above_zero_passes", f"{LIBC}::test_damaged_capacitance_missing"),
    _g("the unmet list can be read", "docs/unmet.md exists with one table: header of exactly the columns "
       "(figure, goal, measured, where measured, why), its separator, rows of 5 non-empty cells between pipes, "
       "no line with a pipe outside it", "flow/unmet.py rows, flow/release.py",
       "missing, empty, no table, each header, separator and row garbling refuses the release (exit 1, the file "
       "and what is wrong named, nothing packed) and fails make unmet; header + separator with no row reads empty",
       "tests/test_unmet.py::test_garbled_list_is_an_error_never_nothing_unmet",
       "tests/test_unmet.py::test_garbled_list_refuses_the_release", "tests/test_unmet.py::test_garbled_list_fails_make_unmet",
       "tests/test_unmet.py::test_only_the_well_formed_empty_table_reads_as_nothing_unmet"),
    # --- the spec's items against the unmet list (tech/spec.py, verification/spec_items.py)
    _g("unmet list holds every unbuilt spec item", "every item of tech/spec.py its detector does not find built has its "
       "row in docs/unmet.md; no row names a built item or nothing of the spec", "verification/spec_items.py compare",
       "one item built and one not: the built one's row fails as stale, the other's missing row fails; a list without "
       "its rows, one row dropped, a row of nothing, a row twice, a group row naming a built part, a fixed row over "
       "built and unbuilt items, rows out of section order, a stale number, 'not built' missing fail; a detector that "
       "raises on a damaged input or answers no Finding fails the whole check",
       "tests/test_spec.py::test_one_item_built_and_one_not", "tests/test_spec.py::test_an_unmet_list_without_its_rows_fails",
       "tests/test_spec.py::test_a_row_dropped_or_added_fails", "tests/test_spec.py::test_a_row_twice_fails",
       "tests/test_spec.py::test_a_group_row_names_exactly_the_parts_not_built",
       "tests/test_spec.py::test_a_fixed_row_over_built_and_unbuilt_items_fails",
       "tests/test_spec.py::test_rows_out_of_section_order_fail",
       "tests/test_spec.py::test_a_stale_number_and_a_missing_not_built_fail",
       "tests/test_spec.py::test_a_detector_that_raises_fails_the_check",
       "tests/test_spec.py::test_an_unknown_detector_or_a_wrong_answer_fails_the_check",
       "tests/test_spec.py::test_garbled_lef_fails_the_check", "tests/test_spec.py::test_missing_report_fails_the_check",
       "tests/test_spec.py::test_the_command_line_agrees_and_fails_on_a_list_without_rows",
       "tests/test_spec.py::test_every_unbuilt_item_has_its_row_and_no_row_is_stale"),
    _g("spec targets read from the tree", "issue 13/14 width targets in sites (tech/spec.py), read from the LEF and "
       "docs/compressors.md; the kit's Liberty units and thresholds (issue 5), equal",
       "verification/spec_items.py lef_sites, compressor_sites, lib_kit_units",
       "a limit one site under the measured width fails, at it passes (nt_nand2_1, nt_fa_1, nt_c42cfa_1); a bench ratio "
       "against an unextracted kit row is not judged; one threshold 1 % off the kit's fails, the committed file passes",
       "tests/test_spec.py::test_width_target_just_past_its_limit",
       "tests/test_spec.py::test_compressor_width_and_ratio_at_their_limits",
       "tests/test_spec.py::test_liberty_threshold_one_percent_off_the_kits_is_not_built"),
    # --- the rail width as a PCell parameter (rail_w) and the rail fault drawn through it
    _g("PCell rail width", f"{T.RAIL_W_MIN} .. {T.RAIL_W_MAX} um in steps of {round(2 * T.GRID, 3)} um, default "
       f"{T.RAIL_W} (template RAIL_W_MIN, RAIL_W_MAX, RAIL_W)", "pcells/library.py parse_rail",
       f"{round(2 * T.GRID, 3)} um below the minimum and above the maximum on every PCell fail naming rail_w and the "
       "range; the ends pass; a width between steps fails; the default is the template's",
       "tests/test_pcells.py::test_rail_width_one_step_past_each_end_raises",
       "tests/test_pcells.py::test_rail_width_at_each_end_passes", "tests/test_pcells.py::test_rail_width_between_steps_raises",
       "tests/test_pcells.py::test_rail_default_is_the_template",
       "tests/test_pcells.py::test_rail_width_maximum_keeps_rail_space_in_every_cell"),
    _g("R1 rail width, drawn through the PCell parameter", f"{T.RAIL_W} um (template RAIL_W)",
       "verification/template/template.drc R1",
       "nt_inv_1 redrawn by its Inverter PCell with rail_w 0.01 um under RAIL_W (verification/mutations/mutate.py rail) "
       "fails R1", f"{MUT}::test_rail_parameter_under_template_caught_by_template_deck"),
    # --- provenance of the generated pages
    _g("provenance line on every generated page", "`Made by `COMMAND` at commit HASH, YYYY-MM-DD HH:MM UTC[; note].` "
       "within the first 5 lines (flow/common.py PROVENANCE_RE, PROVENANCE_LINES)", "flow/common.py page_provenance",
       "each page with its line removed or pushed below line 5 fails; a garbled line (no hash, a short hash, no date "
       "or time, command unquoted) fails", "tests/test_provenance.py::test_every_generated_page_carries_the_line",
       "tests/test_provenance.py::test_page_without_the_line_fails", "tests/test_provenance.py::test_garbled_line_fails"),
    # --- LVS port order (the wrapper's ports and X0 follow the cell table, not the hand CDL's .subckt line)
    _g("kit LVS port order", "the hand CDL's .subckt ports in the cell table's order (outputs, inputs, VDD, VSS)",
       "verification/lvs/run_lvs.py wrapper_cdl, verdict_from_lvsdb (the lvsdb's comparison log)",
       "two ports exchanged in a copy of cdl/ (nt_mux2_1 A0/A1, nt_fa_1 A/CI and S/CO) fail; the unchanged copy passes",
       f"{MUT}::test_hand_cdl_ports_swapped_caught_by_lvs", f"{MUT}::test_lvs_wrapper_takes_the_table_port_order"),
    # --- one thread per ngspice run (flow/common.py NGSPICE_INIT: the kit's .spiceinit + set num_threads=1)
    _g("ngspice threads per run", "1 (ngspice's Threads count in /proc, reported by the deck itself)",
       "flow/common.py ngspice_init; every runner copies C.NGSPICE_INIT as .spiceinit",
       "the kit's .spiceinit alone (setting removed) reads 2 threads; the project's reads 1 through "
       "characterization/spice.py, lcsim.py and block_power.py; a launcher without the file fails the scan",
       "tests/test_ngspice_threads.py::test_probe_sees_the_setting",
       "tests/test_ngspice_threads.py::test_ngspice_run_reads_one_thread",
       "tests/test_ngspice_threads.py::test_every_ngspice_launch_copies_the_project_init_file",
       "tests/test_ngspice_threads.py::test_init_file_is_the_kits_plus_one_thread"),
    # --- pin access at density (issue 13): the dense block of every row cell kind, routed by ORFS on our platform
    _g("routing DRC of the dense block", f"{S.DENSE_ROUTE_DRC_MAX} violations in the detailed route's report "
       f"(5_route_drc.rpt, equal to its log's last count); at least {S.DENSE_CELLS_MIN} row cells of every kind covering "
       f"at least {S.DENSE_UTILIZATION} % of the core (CORE_UTILIZATION {S.DENSE_UTILIZATION}), placed at density "
       f"{S.DENSE_PLACE_DENSITY} (signoff DENSE_*)", "demo/dense_block.py judge (make dense)",
       "1 violation fails, 0 passes (committed report excerpt and the routed block's own report damaged in a copy); a "
       "missing or garbled report, a report the log disagrees with, an unfinished route and a crashed flow fail; "
       f"{S.DENSE_CELLS_MIN - 1} cells and {S.DENSE_UTILIZATION - 0.01} % are refused, {S.DENSE_CELLS_MIN} and "
       f"{S.DENSE_UTILIZATION} % pass; a kind not routed or another placement density fails",
       "tests/test_dense_route.py::test_judge_fails_on_one_violation",
       "tests/test_dense_route.py::test_judge_passes_on_zero_violations",
       "tests/test_dense_route.py::test_judge_fails_on_a_missing_report",
       "tests/test_dense_route.py::test_garbled_report_is_an_error_and_fails",
       "tests/test_dense_route.py::test_judge_fails_when_report_and_log_disagree",
       "tests/test_dense_route.py::test_judge_fails_when_the_route_did_not_finish",
       "tests/test_dense_route.py::test_judge_fails_on_a_crashed_flow",
       "tests/test_dense_route.py::test_block_under_the_cell_count_or_utilisation_is_refused",
       "tests/test_dense_route.py::test_judge_fails_without_every_kind_or_with_foreign_cells_or_figures",
       "tests/test_dense_route.py::test_judge_fails_when_placement_used_another_density",
       "tests/test_dense_route.py::test_make_dense_routes_the_block_without_violations"),
    # --- half-pitch engine: its own rule checks (pcells/gatematrix.py check_rules, check_pin_access; issue 13)
    _g("half pitch Gat.b (diagonals between moved contact heads)", f"GatPoly space >= Gat.b = {T.GAT_S * 1000:.0f} nm, Euclidean",
       "pcells/gatematrix.py check_rules", "two GatPoly corners 0.175 apart (3-4-5 diagonal) fail, 0.180 pass",
       "tests/test_halfpitch.py::test_gat_b_diagonal_just_past_fails",
       "tests/test_halfpitch.py::test_gat_b_diagonal_at_rule_passes"),
    _g("half pitch Cnt.c (contacts a diffusion holds)", f"Activ enclosure of an S/D Cont >= {T.CNT_ACT_ENC} um",
       "pcells/gatematrix.py check_rules, sd_contact_ys",
       "a contact 0.065 from the Activ edge of a 0.96 nMOS fails, 0.07 passes; a third contact at the Cnt.b pitch "
       "fails, the engine's stack holds two", "tests/test_halfpitch.py::test_cnt_c_third_contact_in_a_096_nmos_fails",
       "tests/test_halfpitch.py::test_cnt_c_at_rule_passes",
       "tests/test_halfpitch.py::test_cnt_c_three_contacts_at_pitch_fail"),
    _g("half pitch M1.b at Via1 landings", f"Metal1 space >= M1.b = {T.M1_S * 1000:.0f} nm", "pcells/gatematrix.py check_rules",
       "a strap 0.175 from a Via1 landing fails, 0.18 passes",
       "tests/test_halfpitch.py::test_m1_b_at_via1_landing_just_past_fails",
       "tests/test_halfpitch.py::test_m1_b_at_via1_landing_at_rule_passes"),
    _g("half pitch V1.c1 (Via1 endcaps)", f"Metal1 {T.V1_ENC} um around a Via1 and {T.V1_ENDCAP} um on two opposite "
       "sides", "pcells/gatematrix.py check_rules", "endcaps 0.045 fail, 0.05 pass",
       "tests/test_halfpitch.py::test_v1_c1_endcap_just_past_fails",
       "tests/test_halfpitch.py::test_v1_c1_endcap_at_rule_passes"),
    _g("half pitch Act.b across the abutment", f"Activ >= {T.ACT_S / 2} um from the cell edge",
       "pcells/gatematrix.py check_rules", "Activ 0.100 from the edge fails, 0.105 passes",
       "tests/test_halfpitch.py::test_act_b_half_space_at_the_cell_edge_just_past_fails",
       "tests/test_halfpitch.py::test_act_b_half_space_at_the_cell_edge_passes"),
    _g("half pitch pin access", f"a pin's Via1 landing on a Metal2 track (x = k * {T.M2_PITCH}); no other Metal2 "
       f"closer than {T.M2_COL_S} um (Mn.a + Mn.b) to the track between the landing and one cell edge",
       "pcells/gatematrix.py check_pin_access", "another net's Metal2 0.405 from the track fails, 0.41 passes; a "
       "landing 0.005 off the track fails", "tests/test_halfpitch.py::test_pin_access_metal2_just_past_fails",
       "tests/test_halfpitch.py::test_pin_access_metal2_at_rule_passes",
       "tests/test_halfpitch.py::test_pin_landing_off_track_fails"),
]


def render():
    """The Markdown table of docs/report.md."""
    out = ["| gate | limit | check | side / kind proven | tests (must fail just past, pass just inside) |",
           "|---|---|---|---|---|"]
    for g in GATES:
        out.append(f"| {g['gate']} | {g['limit']} | {g['check']} | {g['side']} | "
                   + "<br>".join(f"`{t}`" for t in g["tests"]) + " |")
    return "\n".join(out)
