"""Sign-off spec: the one place for the numbers the library is simulated, characterized, checked and timed with.

Corners (kit model section, VDD, temperature, Liberty name), the demo's SDC, timing derates, the
transition/capacitance limits the STA checks, the corner-to-RC pairing, and the limits of every
numeric gate. Every script reads them from here; tests compare what the flow writes and applies
(SDC, derates, limits, RC pairs) with these values. docs/report.md lists each gate with its limit.
"""

# --- corners: kit cornerMOSlv.lib sections and the kit's Liberty corner names (libs.ref/sg13g2_stdcell/lib)
CORNERS = {
    "typ": dict(lib="mos_tt", vdd=1.20, temp=25, libname="typ_1p20V_25C"),
    "slow": dict(lib="mos_ss", vdd=1.08, temp=125, libname="slow_1p08V_125C"),
    "fast": dict(lib="mos_ff", vdd=1.32, temp=-40, libname="fast_1p32V_m40C"),
}
SIM_CORNERS = ("typ", "slow")            # functional check of every extracted cell (verification/sim)
STA_CORNERS = ("typ", "slow", "fast")    # the demo block is timed at each (the fast corner for hold-side figures)
PATH_SPICE_CORNERS = STA_CORNERS         # the demo's critical path in SPICE (PATH_SPICE_TOL) at every STA corner

# --- the demo's SDC: a combinational block timed input -> output against a virtual clock
SDC = dict(
    clock="vclk",
    period=10.0,            # ns (100 MHz): the multiplier is combinational; this only frames the paths
    input_delay=0.0,        # ns, every input, relative to vclk
    output_delay=0.0,       # ns, every output
    input_transition=0.08,  # ns, every input port (also the ramp of the path SPICE)
    output_load=0.005,      # pF on every output port (about two x1 input pins and a short wire)
)
POWER_ACTIVITY = 0.2     # the demo's power: toggles per input per period of the virtual clock
# the demo's power figure (docs/multiplier.md "power typ (mW)", every column): a fixed-seed input sequence in which
# every input toggles in exactly round(POWER_ACTIVITY x n) of n periods (verification/libcheck/block_power.stimulus,
# also the stimulus of its ngspice check), Icarus on the routed 6_final.v with the cells' Verilog models and their
# specify delays -> VCD of the measured periods -> OpenSTA read_vcd -> report_power at typ (demo/timing.py
# vector_power). The propagated estimate (set_power_activity -input -activity POWER_ACTIVITY) stays a second row.
POWER_PERIODS = 1000     # measured periods of the demo's vector power (count; Icarus + OpenSTA, 4-7 s per block).
#   Measured on the routed cfa multiplier (typ Liberty re-characterized for issue 12): 1000 periods, seeds 12/13/14
#   0.1974/0.1987/0.2018 mW (halves -0.03/+3.0/-2.8 % of the whole); seed 12 over 250/500/2000 periods 0.2077/0.2003/
#   0.2061 mW; over the 20 periods of block_power's ngspice (same seed, same sequence) 0.1771 mW, halves -39 %.
POWER_WARMUP = 3         # unmeasured periods first (also block_power's ngspice warm-up)
POWER_SEED = 12          # seed of the stimulus (also block_power's ngspice run)

# --- derates: stated even where they change nothing (1.0 is a value)
DERATES = dict(early=1.0, late=1.0)      # set_timing_derate -early / -late, cells and nets alike

# --- design-rule limits the STA checks (report_check_types -max_slew -max_capacitance): taken from the
# Liberty, whose default_max_transition is the largest slew of the characterization grid and whose
# max_capacitance per output pin is its largest characterized load. The test reads both back.
MAX_TRANSITION = 1.5                     # ns = characterization/char.py SLEWS[-1]

# --- parasitics: the kit ships ONE OpenRCX rule set (platforms/ihp-sg13g2/rcx_patterns.rules, nominal
# interconnect). Every Liberty corner is timed with that one SPEF: slow devices with nominal wires, fast
# devices with nominal wires. No min/max RC exists to pair; this states the pairing, the test checks it.
RCX_RULES = "rcx_patterns.rules"
CORNER_RC = {"typ": "nominal", "slow": "nominal", "fast": "nominal"}

# --- numeric gate limits (docs/report.md: each with the tests that fail just past it)
LEVEL_HIGH = 0.8         # a logic 1 at >= 0.8 VDD (verification/sim, compressors/bench)
LEVEL_LOW = 0.2          # a logic 0 at <= 0.2 VDD
RESIM_TOL = 0.10         # Liberty vs an off-grid re-simulation, relative to the simulation
PATH_SPICE_TOL = 0.10    # demo: critical path in SPICE vs OpenSTA, relative to OpenSTA
# demo figures re-derived in CI by independent simulations (issue 12; verification/libcheck/block_power.py,
# block_path.py; tests/test_block_figures.py). Errors relative to the independent ngspice of the routed block.
BLOCK_POWER_TOL = 0.20   # OpenSTA report_power fed the very toggles of the ngspice run (a VCD of every net
#   driver's VDD/2 crossings, glitches included) vs the ngspice power of the routed multiplier: what is left is the
#   Liberty's power model (internal tables, pin capacitances) with the SPEF's switching, and partial swings that
#   no toggle counts. Catches a factor 2 either way and the double count of multi-output cells' internal power
#   (issue 12), which reads +30 % (20 periods) / +34 % (40) on this block: internal x1.50 / x1.55 of what ngspice
#   leaves after OpenSTA's switching. ngspice's own step error: -2 % (block_power.TMAX).
DOC_POWER_TOL = 0.35     # docs/multiplier.md "power typ (mW)" vs the ngspice power at the doc's activity. ngspice's
#   average over block_power.PERIODS (20) random periods moves with the vectors: two samples (20 and 40 periods)
#   read 0.215 and 0.263 mW, 2- and 4-period chunks 0.10-0.43 mW; a figure from other vectors, or an activity estimate
#   as good as they are, needs that room. x2 (+100 %) and /2 (-50 %) still fail.
POWER_HALVES_TOL = 0.10  # the ratio BLOCK_POWER_TOL judges (OpenSTA over ngspice, same toggles) agrees between the
#   window's halves within 10 % of the whole window's: converged at PERIODS (measured 6.6 % at 20 periods, 0.7 %
#   at 40; the absolute power of the halves moves by 15-42 % with the vectors, the ratio of the same toggles not)
BLOCK_PATH_TOL = 0.20    # the doc's critical-path SPICE number (demo/pathsim.py: the path's cells as a chain, each
#   side input at its Liberty-slowest state) vs the slowest end-to-end delay ngspice finds on the whole routed
#   block for real input vectors (block_path.py). No vector sensitizes every stage at its slowest state at once
#   (the best follow 10 of the 13 path pins with OpenSTA's edges), so the chain reads above the vectors
#   (measured +14.9 % at typ: 3.788 vs 3.296 ns); 20 % holds that and catches x2 and /2.
COUT_EXCURSION = 0.1     # compressors: CO moves at most 0.1 VDD when CI toggles
SETTLE_TOL = 0.02        # characterization: output within 0.02 VDD of its rail at the end of a window
LEAK_SETTLED = 0.01      # characterization: leakage windows agree within 1 % (or LEAK_SETTLED_ABS pW)
LEAK_SETTLED_ABS = 0.01  # pW
VIEW_MAX_BYTES = 1_000_000  # a committed LEF file stays at or under 1 MB (the project's size check for the LEF)
# A committed corner Liberty file is as compact as the kit's: it holds no more bytes per timing or internal_power
# group (views/lib/libchecks.bytes_per_group: file bytes / (timing groups + internal_power groups)) than
# LIB_BYTES_PER_GROUP_VS_KIT x the kit's sg13g2_stdcell file of the same corner (read from the kit at check time).
# Measured on the kit's files: typ 1,720,231 B / 883 groups = 1948.2, slow 1943.4, fast 1949.4. Every state whose
# tables differ keeps its `when` group (STA case analysis, SDF, state-dependent power use them), so the size of a
# file is not the figure: its density is.
LIB_BYTES_PER_GROUP_VS_KIT = 1.0
# independent Liberty check (verification/libcheck): the Liberty vs libcheck's own ngspice runs, errors relative to
# the simulation. Measured on the committed files (seed 1 at typ/slow/fast, seeds 2-3 at typ; 24 core cells):
# timing worst 5.0 % (an xor2's default group at an off-grid point: bilinear interpolation of a 7x7 grid between
# slews 0.08 and 0.18 ns), capacitance 4.7 %, leakage 0.03 %, single-output internal power 9 % (inverters where
# the table crosses zero). Each limit sits above the measured interpolation error and below what it must catch.
LIBCHECK_TIMING_TOL = 0.08    # catches x2, cell_rise<->cell_fall and min-for-max wherever they differ by > 8 %
LIBCHECK_POWER_TOL = 0.10     # internal energy per input edge summed over the toggling outputs: catches x2 per output
LIBCHECK_POWER_FLOOR = 0.25   # x C_in*VDD^2 (J): error denominator at least this; internal energies cross zero
#                               (an inverter's output falling at slow input slews), judged on the pin's energy scale
LIBCHECK_CAP_TOL = 0.05       # rise/fall_capacitance (mean), ranges, capacitance: the simulated charge is exact to
#                               0.1 %; 5 % holds the mean over derived states' sub-grid slews (measured 4.7 %)
LIBCHECK_LEAK_TOL = 0.02      # leakage_power per state, cell_leakage_power: the DC point agrees with a 1 ms transient
#                               to 0.03 %; 2 % still catches another corner's or temperature's leakage
LIBCHECK_LEAK_FLOOR = 1e-12   # W: error denominator at least 1 pW (the smallest state leaks 6.9 pW, nor2 fast)
# docs/compressors.md re-derived in CI (verification/libcheck/compressor_figures.py, nt_c42cfa_1): an independent
# deck on the same extracted netlists agrees with the bench to 0.05 % (worst delay 573.2 vs 572.9 ps) and 0.004 %
# (1 MHz power), the doc's printing rounds by < 0.1 % (ps, 4 digits), and a re-extraction reorders Magic's
# parasitics without moving either. 5 % is over 50 x that, and still fails a figure off by a tenth, let alone by
# a factor of 2 (delay, power; relative to the re-simulation; sampled delay steps may not exceed the doc's worst
# by more).
DOC_FIGURE_TOL = 0.05
# ... the doc's worst output levels, absolute, as a fraction of VDD: the two decks' settled levels agree within
# 3 uV and the doc prints 1 mV steps; 0.01 VDD (10.8 mV at slow) is 1/20 of the 0.2 VDD between a rail and the
# level gate, so any level moved towards the gate is caught.
DOC_LEVEL_TOL = 0.01
# docs/datasheets re-derived in CI (verification/libcheck/datasheet_figures.py: nt_xor2_1, nt_mux2_1, nt_nand2_1, typ
# and slow, 90 figures at the page's stated point 0.08 ns / 5 fF, libcheck's own decks). A printed value stands for
# +- half a unit of its last digit (allowed on top: 0.05 ps, 0.05 fJ, 0.005 fF, 0.0005 nW). Beyond that the committed
# pages agree within 0.24 % (delays, capacitances, internal energies; energies 0.49 % on pages written to a scratch
# folder from the re-characterized Liberty of 17 Dec 03:59) and 0.00 % (leakage); transitions read 0.3-1.0 % below the
# re-simulation, libcheck's own step error (its 50 ps maximum step reads nand2 slow A->Y transition fall
# 64.69 ps, the same deck at reltol 1e-6 / 0.5 ps 63.79 ps, the page 64.0). 3 % is 3 x the worst and still fails a
# figure x2 or /2, rise <-> fall swapped wherever they differ by more than 3 % + the printing (xor2 A->X: delays
# 8-12 %, transitions 13 %) and the best state taken for the worst (xor2: 11-39 % below). Relative to the simulation.
DATASHEET_FIGURE_TOL = 0.03


def corner(name):
    """The corner's dict; a clear error naming the allowed ones."""
    if name not in CORNERS:
        raise KeyError(f"corner={name!r} is not a sign-off corner; allowed: {', '.join(CORNERS)}")
    return CORNERS[name]


def sdc_text():
    """The demo's constraint file, written from SDC and DERATES alone."""
    s = SDC
    return ("# combinational block: a virtual clock times input -> output paths (tech/signoff.py)\n"
            f"set clk_period {s['period']}\n"
            f"create_clock -name {s['clock']} -period $clk_period\n"
            f"set_input_delay {s['input_delay']} -clock {s['clock']} [all_inputs]\n"
            f"set_output_delay {s['output_delay']} -clock {s['clock']} [all_outputs]\n"
            f"set_input_transition {s['input_transition']} [all_inputs]\n"
            f"set_load {s['output_load']} [all_outputs]\n"
            f"set_timing_derate -early {DERATES['early']}\n"
            f"set_timing_derate -late {DERATES['late']}\n")


# ---- pin access at density (issue 13: demo/dense_block.py, `make dense`, tests/test_dense_route.py) -----------
# A block of the library's row cells (every kind with signal pins, no compressor) placed and routed by ORFS on our
# platform. The block is refused below DENSE_CELLS_MIN routed row cells or when its row cells fill less than
# DENSE_UTILIZATION % of the core (taps, fills and the flow's buffers not counted); the route passes with at most
# DENSE_ROUTE_DRC_MAX violations in the detailed route's own report (5_route_drc.rpt).
DENSE_CELLS_MIN = 200          # routed row cells, count
DENSE_UTILIZATION = 65         # %, the floorplan's CORE_UTILIZATION and the least share of the core the row cells fill
DENSE_PLACE_DENSITY = 0.80     # global placement target density. The least gpl accepts at CORE_UTILIZATION 65 is 0.76
                               # (GPL-0302/GPL-1004 on the half-pitch row cells with a tap at both row ends: the taps,
                               # a 1 % pin-density adjustment, the core rounded to whole rows; it was 0.72 on the
                               # full-pitch cells); a lower target it raises by itself, so the stated density would
                               # not be the one used. 0.04 over that minimum (make dense: 0 violations at 0.80).
DENSE_ROUTE_DRC_MAX = 0        # detailed-route DRC violations, count
