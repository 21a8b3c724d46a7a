"""Block measurements for the link model at one corner, run by benches/lane.py.

The caller passes its own module as `bench`, which provides the ngspice runner, the lane's
netlist pieces and start state, and BenchError.
"""

import concurrent.futures
import re
import subprocess
from pathlib import Path

import numpy as np

PARALLEL_RUNS = 4

PULSE_STEP = 5e-12
PULSE_UIS = 16
PULSE_BIT = 8
CROSSTALK_STEP = 5e-12
CROSSTALK_PERIODS = 4

# the drift table's grid over the datasheet's range, and its codes, all in one clock deck
DRIFT_CODES = (0, 32, 64, 96, 127)
DRIFT_TEMPS = (-40.0, -7.0, 27.0, 66.0, 105.0)
DRIFT_VDDS = (1.71, 1.80, 1.89)
# the blocks bench's point between the grid's temperatures and supplies, held to the model's
# interpolation of the table
DRIFT_OFF_GRID = (46.0, 1.755)
CLOCK_START = -0.45e-9
CLOCK_STOP = 15.5e-9
# the off units of the deskew line float, and at code 0 the line still creeps by a few ps at
# the end of these runs; the creep is common to both runs of each difference
CLOCK_CREEP = 10e-12

RAMP_SETTLE = 40e-9
RAMP_SPAN = 8e-3
RAMP_TIME = 32e-9
VERNIER_CENTRE = 40e-12
VERNIER_RANGE = 60e-12
VERNIER_STEP = 3e-12
LARGE_INPUT = 0.1
SMALL_INPUT = 0.01

# slicer resolution, fixed bisection steps from the top (25.6 mV / 2^8 = 0.1 mV)
RESOLUTION_TOP = 25.6e-3
RESOLUTION_STEPS = 8
RESOLUTION_FULL = 0.1
RESOLUTION_TIME = 12e-9
RESOLUTION_JUDGED = 5e-9
RESOLUTION_DECISIONS = 2

SKIP_FIRST = 6e-9
SKIP_SPACING = 10e-9
SKIP_TOGGLES = 4
SKIP_FOLLOW = 13e-9

CAPTURE_STEPS = 9

TREE_SETTLED = 8e-9
TREE_STROBE_AFTER = 20e-9
TREE_MARGIN_MIN = 150e-12

DRIFT_GRID_KEYS = ("drift_codes", "drift_temps_c", "drift_vdds_v")
DRIFT_KEYS = DRIFT_GRID_KEYS + tuple(f"drift_delay_code{code}_s" for code in DRIFT_CODES)

KEYS = ("corner", "vdd_v", "vddq_v", "temp_c", "ui_s", "start_s", "level_zero_v", "pulse_step_s",
        "pulse_start_s", "pulse_v", "crosstalk_step_s", "crosstalk_v", "midswing_v", "vref_v",
        "vref_error_v", "clock_rise_delay_s", "clock_fall_delay_s", "duty_cycle_error_pct",
        "code_delay_s", "code_delay_fall_s",
        "slicer_aperture_s", "slicer_offset_v", "slicer_clk_to_q_s", "slicer_clk_to_q_small_s",
        "slicer_resolution_v", "tree_strobe_s", "tree_strobe_edge", "skip_latency_s", "skip_slip_ui",
        "tree_latency_s") + DRIFT_KEYS


class MeasureError(Exception):
    pass


# sources

def level_text(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def steps(changes, first, edge):
    """PWL text for a level that starts at `first` and moves at each (time, level), edges centred."""
    points = [(0.0, first)]
    level = first
    for when, value in changes:
        if value == level:
            continue
        if when - edge / 2 <= points[-1][0]:
            raise MeasureError(f"source steps at {when:.4e} s overlap")
        points.append((when - edge / 2, level))
        points.append((when + edge / 2, value))
        level = value
    return "pwl(" + " ".join(f"{t:.6e} {level_text(v)}" for t, v in points) + ")"


def clock_changes(bench, stop, start=None, high="{vdd}"):
    """Bench clock source: edge n at start + n UI (START unless given), high in odd UIs."""
    start = bench.START if start is None else start
    count = int(np.ceil((stop - start) / bench.UI)) + 1
    return [(start + n * bench.UI, high if n % 2 else 0.0) for n in range(1, count)]


def static_code(bench, code):
    return bench.static_sources([f"dly{bit}" for bit in range(7)],
                                [(code >> bit) & 1 for bit in range(7)])


def transmitter(bench, data, clock):
    en = bench.static_sources([f"en{bit}" for bit in range(8)], bench.driver_code())
    return f"""* transmitting die: bench sources, 40 ps edges through 50 ohm, both drivers
vdd_tx vdd_tx 0 {{vdd}}
vddq_tx vddq_tx 0 {{vddq}}
vdin din_src 0 {data}
rdin din_src din 50
vckin ckin_src 0 {clock}
rckin ckin_src ckin 50
{en}
xtx din ckin en0 en1 en2 en3 en4 en5 en6 en7 tx_d tx_c vddq_tx vdd_tx 0 tx_slice
"""


def control(saves, stop, datafile, options=""):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit klu {options}
save {' '.join(saves)}
tran 20p {stop:.4e}
wrdata {datafile} {' '.join(saves)}
quit
.endc
.end
"""


# kit devices standing for the input stage of the next block

def inverter(name, a, y, vdd, wn, wp):
    return (f"x{name}_n {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 "
            f"ad={0.29 * wn:.4g} as={0.29 * wn:.4g} pd={2 * (wn + 0.29):.4g} ps={2 * (wn + 0.29):.4g}\n"
            f"x{name}_p {y} {a} {vdd} {vdd} sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 "
            f"ad={0.29 * wp:.4g} as={0.29 * wp:.4g} pd={2 * (wp + 0.29):.4g} ps={2 * (wp + 0.29):.4g}\n")


SLICERS = """* both slicers, the even one with its retiming latch, as in rx_slice
xsa_even pad_d vref {ckb} sep sen {vdd} 0 strongarm
xsr_even sep sen even_l even_lb {vdd} 0 sr_latch
xrt_even even_l {ckb} even evenb {vdd} 0 dlatch
xsa_odd pad_d vref {ck} sop son {vdd} 0 strongarm
xsr_odd sop son odd oddb {vdd} 0 sr_latch
cw_sep sep 0 2f
cw_sen sen 0 2f
cw_sop sop 0 2f
cw_son son 0 2f
cw_even_l even_l 0 3f
cw_even even 0 8f
cw_odd odd 0 8f
"""

# skip_sel's ck2 and ck2b inputs, 18 fF of charge over a swing with its own wire (extracted, tt),
# and 4 fF of route between the cells
CK2_LOAD = "22f"


# decks

def levels_deck(bench, env):
    return f"""robslip pad levels and vref at {env['SIGNOFF_CORNER']}
{bench.preamble(env)}
{transmitter(bench, "dc 0", "dc 0")}
xchannel tx_d tx_c pad_d pad_c 0 package_pair
vdd_rx vdd_rx 0 {{vdd}}
vddq_rx vddq_rx 0 {{vddq}}
xterm_d pad_d vdd_rx 0 rx_term
xterm_c pad_c vdd_rx 0 rx_term
xvref vddq_rx vref 0 vref_div

* termination against a 50 ohm source
vprobe probe_src 0 dc 1
rprobe probe_src probe 50
xterm_probe probe vdd_rx 0 rx_term

.control
op
let pad_d_low = v(pad_d)
let pad_c_low = v(pad_c)
let vref_level = v(vref)
let termination_gain = v(probe)
print pad_d_low pad_c_low vref_level termination_gain
let high = v(vdd_tx)
alter vdin dc = $&high
alter vckin dc = $&high
op
let pad_d_high = v(pad_d)
let pad_c_high = v(pad_c)
print pad_d_high pad_c_high
quit
.endc
.end
"""


def receiving_die(supply):
    """Termination, vref and clk_rx on the receiving die, with the wire on both pads."""
    return f"""* receiving die: termination, vref, and the loads on both pads
vdd_rx vdd_rx 0 {supply}
vddq_rx vddq_rx 0 {{vddq}}
xterm_d pad_d vdd_rx 0 rx_term
xterm_c pad_c vdd_rx 0 rx_term
xvref vddq_rx vref 0 vref_div
xclkrx pad_c ckr present vdd_rx 0 clk_rx
cw_pad_d pad_d 0 15f
cw_pad_c pad_c 0 10f
cw_vref vref 0 15f
cw_ckr ckr 0 5f"""


def channel_deck(bench, env, name, data_levels, stop, saves):
    vdd = env["vdd"]
    data = steps([(bench.START + index * bench.UI, vdd * level)
                  for index, level in enumerate(data_levels)], 0.0, bench.SOURCE_EDGE)
    clock = steps(clock_changes(bench, stop), 0.0, bench.SOURCE_EDGE)
    hold = bench.static_sources(["hold"], [1])
    return f"""robslip channel response at {env['SIGNOFF_CORNER']}
{bench.preamble(env)}
{transmitter(bench, data, clock)}
xchannel tx_d tx_c pad_d pad_c 0 package_pair

{receiving_die("{vdd}")}
{inverter("line_in", "ckr", "line_s0", "vdd_rx", 0.84, 1.9)}cw_line_s0 line_s0 0 1.5f

* slicers held in reset, so that their kickback stays out of the channel response
{hold}
xsa_even pad_d vref hold sep sen vdd_rx 0 strongarm
xsa_odd pad_d vref hold sop son vdd_rx 0 strongarm
cw_sep sep 0 2f
cw_sen sen 0 2f
cw_sop sop 0 2f
cw_son son 0 2f

{control(saves, stop, f"{name}.dat")}"""


def clock_tail_subcircuit():
    return f""".subckt clock_tail ckr ck ckb pad_d vref dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd
xdeskew ckr ckd dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd 0 deskew_line
xclkbuf ckd ck ckb vdd 0 clk_buf
cw_ckd ckd 0 5f
cw_ck ck 0 20f
cw_ckb ckb 0 20f
{SLICERS.format(ck="ck", ckb="ckb", vdd="vdd")}xdiv2 ck ckb ck2 ck2b vdd 0 div2
cload_ck2 ck2 0 {CK2_LOAD}
cload_ck2b ck2b 0 {CK2_LOAD}
.ends clock_tail
"""


def divider_state(bench, instance):
    _, levels = bench.START_STATES["xrx.xdiv2"]
    return "\n".join(f".ic v({instance}.{node})={'{vdd}' if level else '0'}"
                     for node, level in levels.items())


def clock_deck(bench, env, name, codes, temp, vdd_rx, reference, stop):
    """The clock path from the driver to ck at each code, both dies at vdd_rx."""
    clock = steps(clock_changes(bench, stop, CLOCK_START, "{vdd_rx}"), 0.0, bench.SOURCE_EDGE)
    tails = []
    states = []
    saves = ["v(pad_c)", "v(ckr)"]
    for index, code in enumerate(codes):
        bits = " ".join(f"code{index}_{bit}" for bit in range(7))
        sources = "\n".join(
            f"vcode{index}_{bit} code{index}_{bit} 0 {'{vdd_rx}' if (code >> bit) & 1 else '0'}"
            for bit in range(7))
        tails.append(f"{sources}\nxtail{index} ckr ck{index} ckb{index} pad_d vref {bits} vdd_rx "
                     "clock_tail")
        states.append(divider_state(bench, f"xtail{index}.xdiv2").replace("{vdd}", "{vdd_rx}"))
        saves += [f"v(ck{index})"]
    return f"""robslip clock path at {env['SIGNOFF_CORNER']}, {temp:g} C, receiver at {vdd_rx:.4f} V
{bench.preamble(env)}
.temp {temp:.6g}
.param vdd_rx={vdd_rx:.6g}
{clock_tail_subcircuit()}
{transmitter(bench, "dc 0", clock).replace("{vdd}", "{vdd_rx}")}
xchannel tx_d tx_c pad_d pad_c 0 package_pair

{receiving_die("{vdd_rx}")}
{chr(10).join(tails)}

* the clock pad and the threshold filter of clk_rx start at the pad's mean, so that the filter
* and the coupling capacitors behind the input pair start charged as they run, and the clock
* starts at once, so that the filter has no idle time to droop
.ic v(pad_c)={reference:.6g} v(xclkrx.ref)={reference:.6g}
{bench.clock_receiver_state("xclkrx").replace("{vdd}", "{vdd_rx}")}
{chr(10).join(states)}

* with the filter held off its dc value the operating point can fail to converge at the cold
* corners; a 1 Tohm shunt on every node, under 2 pA, lets it converge
{control(saves, stop, f"{name}.dat", "rshunt=1e12")}"""


def clock_drive(bench, stop, name="ck_in"):
    """Bench clock, 40 ps edges through 50 ohm, then an inverter pair for the deskew line's last stages."""
    return f"""vck ck_src 0 {steps(clock_changes(bench, stop), 0.0, bench.SOURCE_EDGE)}
rck ck_src {name} 50
{inverter("ck_a", name, "ck_a", "vdd_rx", 1, 2)}{inverter("ck_b", "ck_a", "ckd", "vdd_rx", 2, 4)}cw_ck_a ck_a 0 2f
cw_ckd ckd 0 5f
"""


def slicer_deck(bench, env, name, data, stop, saves=("v(pad_d)", "v(vref)", "v(ck)", "v(even_l)", "v(odd)"),
                loads=""):
    return f"""robslip slicers at {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

vdd_rx vdd_rx 0 {{vdd}}
vddq_rx vddq_rx 0 {{vddq}}
{clock_drive(bench, stop)}xclkbuf ckd ck ckb vdd_rx 0 clk_buf
cw_ck ck 0 20f
cw_ckb ckb 0 20f

* data at the pad through 50 ohm, with the termination and the package's pad capacitance
vdat dat_src 0 {data}
rdat dat_src pad_d 50
xterm pad_d vdd_rx 0 rx_term
cpad pad_d 0 150f
cw_pad_d pad_d 0 15f
xvref vddq_rx vref 0 vref_div
cw_vref vref 0 15f

{SLICERS.format(ck="ck", ckb="ckb", vdd="vdd_rx")}xdiv2 ck ckb ck2 ck2b vdd_rx 0 div2
cload_ck2 ck2 0 {CK2_LOAD}
cload_ck2b ck2b 0 {CK2_LOAD}
{loads}{divider_state(bench, "xdiv2")}

{control(saves, stop, f"{name}.dat")}"""


def skip_deck(bench, env, name, skp, stop):
    states = []
    for instance, (_, levels) in bench.START_STATES.items():
        local = instance.split(".")[-1]
        states += [f".ic v({local}.{node})={'{vdd}' if level else '0'}" for node, level in levels.items()]
    return f"""robslip skip latency at {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

vdd_rx vdd_rx 0 {{vdd}}
{clock_drive(bench, stop)}xclkbuf ckd ck ckb vdd_rx 0 clk_buf
* two slicers, the retiming latch and wire; each slicer's 32 um tail switch takes 38 fF of charge
* over the swing at typical, 17 fF more than the 16 um switch counted in benches/skip.sp
cload_ck ck 0 52f
cload_ckb ckb 0 57f

* dividers and the switch, wired as in rx_slice
xdiv2 ck ckb ck2 ck2b vdd_rx 0 div2
xskip ck2 ck2b skp ck2s vdd_rx 0 skip_sel
xck2buf ck2s ck2p ck2n vdd_rx 0 clk_buf
xdiv4 ck2n ck2p ck4 ck4b vdd_rx 0 div2
cw_ck2 ck2 0 4f
cw_ck2b ck2b 0 4f
cw_ck2p ck2p 0 2f
cw_ck2n ck2n 0 6f
cw_skp skp 0 10f
* two and four demux12 clock pins with their wire, as in benches/skip.sp
cload_ck2s ck2s 0 45f
cload_ck4 ck4 0 40f

* skip control from the logic
vskp skp_src 0 {skp}
rskp skp_src skp 200

{chr(10).join(states)}

{control(["v(skp)", "v(ck)", "v(ck2s)", "v(ck4)"], stop, f"{name}.dat")}"""


def receiver_deck(bench, env, name, data, stop, saves, pad_mean):
    # the data comes with the run-in added; the clock's run-in periods are added here
    run_in_start = bench.START - bench.RUN_IN_PERIODS * bench.CLOCK_PERIOD
    clock = steps([(when + bench.RUN_IN, level)
                   for when, level in clock_changes(bench, stop, run_in_start)], 0.0, bench.SOURCE_EDGE)
    return f"""robslip receiver from the lane's start state at {env['SIGNOFF_CORNER']}
{bench.preamble(env)}
{transmitter(bench, "dc 0", clock)}
* the package's data line ends in a termination of its own
xchannel tx_d tx_c pad_dx pad_c 0 package_pair
xterm_dx pad_dx vdd_rx 0 rx_term

vdd_rx vdd_rx 0 {{vdd}}
vddq_rx vddq_rx 0 {{vddq}}

* data at the receiver pad through 50 ohm, with the package's pad capacitance
vdrx drx_src 0 {data}
rdrx drx_src pad_d 50
cpad_d pad_d 0 150f

{static_code(bench, 0)}
vskp skp_src 0 0
rskp skp_src skp 200

* the code is static, so code_latch stays open
rword word_clk 0 1k
xrx pad_d pad_c word_clk dly0 dly1 dly2 dly3 dly4 dly5 dly6 skp
+ q0 q1 q2 q3 q4 q5 q6 q7 ck4 present vddq_rx vdd_rx 0 rx_slice

{bench.start_state(pad_mean)}

{control(saves, bench.RUN_IN + stop, f"{name}.dat")}"""


# demux12 capture window, found by bisection inside one ngspice run

CAPTURE_CLOCK = {"rise_1": 3e-9, "fall_1": 4e-9, "rise_2": 5e-9, "fall_2": 6e-9}
CAPTURE_MID = 4.5e-9
CAPTURE_STOP = 8e-9
# (cell, edge, sign of the data step against the clock, level before, level after, output, read at)
CAPTURE_EVENTS = (
    ("setup", "rise_1", -1, 0, 1, "q1_su", 4.5e-9),
    ("setup", "fall_1", -1, 1, 0, "q0_su", 5.8e-9),
    ("setup", "rise_2", -1, 1, 0, "q1_su", 6.5e-9),
    ("setup", "fall_2", -1, 0, 1, "q0_su", 7.8e-9),
    ("hold", "rise_1", 1, 0, 1, "q1_ho", 4.5e-9),
    ("hold", "fall_1", 1, 1, 0, "q0_ho", 5.8e-9),
    ("hold", "rise_2", 1, 1, 0, "q1_ho", 6.5e-9),
    ("hold", "fall_2", 1, 0, 1, "q0_ho", 7.8e-9),
)
CAPTURE_PASS = 0.45e-9
CAPTURE_FAIL = -0.2e-9


def capture_points(events, edge):
    """PWL points of one cell's data as ngspice expressions, each step at its clock plus or minus d<i>."""
    changes = [(CAPTURE_CLOCK[clock], f" {sign:+d} * d{index}", after)
               for index, (_, clock, sign, _, after, _, _) in events]
    changes.insert(2, (CAPTURE_MID, "", 1))
    points = [("0", 0)]
    level = 0
    for when, shift, after in changes:
        centre = f"({when:.6e}{shift})"
        points.append((f"{centre} - {edge / 2:.3e}", level))
        points.append((f"{centre} + {edge / 2:.3e}", after))
        level = after
    points.append((f"{CAPTURE_STOP + 1e-9:.6e}", level))
    return points


def capture_deck(bench, env, name):
    vdd = env["vdd"]
    edge = bench.SOURCE_EDGE
    cells = {"setup": "su", "hold": "ho"}
    init = []
    for index in range(len(CAPTURE_EVENTS)):
        init.append(f"set pass{index} = {CAPTURE_PASS:.4e}")
        init.append(f"set fail{index} = {CAPTURE_FAIL:.4e}")
        init.append(f"set passed{index} = 0")
        init.append(f"set failed{index} = 0")
    body = []
    for index in range(len(CAPTURE_EVENTS)):
        body.append(f"let d{index} = ($pass{index} + $fail{index}) / 2")
    for cell, suffix in cells.items():
        events = [(index, event) for index, event in enumerate(CAPTURE_EVENTS) if event[0] == cell]
        points = capture_points(events, edge)
        body.append(f"let pwl_{suffix} = vector({2 * len(points)})")
        for position, (when, level) in enumerate(points):
            # the source carries the complement, the driving inverter restores it
            body.append(f"let pwl_{suffix}[{2 * position}] = {when}")
            body.append(f"let pwl_{suffix}[{2 * position + 1}] = {vdd * (1 - level):.6g}")
        body.append(f"alter @vd_{suffix}[pwl] = [ $&pwl_{suffix} ]")
    body.append(f"tran 20p {CAPTURE_STOP:.4e}")
    body.append("let half = v(vdd_dut)[0] / 2")
    for index, (cell, clock, sign, before, after, output, read) in enumerate(CAPTURE_EVENTS):
        wanted = after if cell == "setup" else before
        body.append(f"meas tran level{index} find v({output}) at={read:.4e}")
        body.append(f"let right = (level{index} gt half) eq {wanted}")
        body.append("if right")
        body.append(f"  set pass{index} = \"$&d{index}\"")
        body.append(f"  set passed{index} = 1")
        body.append("else")
        body.append(f"  set fail{index} = \"$&d{index}\"")
        body.append(f"  set failed{index} = 1")
        body.append("end")
    report = []
    for index in range(len(CAPTURE_EVENTS)):
        report.append(f"echo \"capture{index} = $pass{index} $fail{index} $passed{index} $failed{index}\"")
    loop = "\n".join("  " + line for line in body)
    return f"""robslip demux12 capture window at {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

vdd_dut vdd_dut 0 {{vdd}}
vdd_bench vdd_bench 0 {{vdd}}

* 500 MHz clock, the last stage as strong as the output nand of skip_sel (6 um pull-up, 3 um stacks)
vck ck_src 0 pulse(0 {{vdd}} {1e-9 - edge / 2:.4e} {edge:.3e} {edge:.3e} {1e-9 - edge:.4e} 2n)
rck ck_src ck_in 50
{inverter("ck_a", "ck_in", "ck_a", "vdd_bench", 1, 2)}{inverter("ck_b", "ck_a", "ck", "vdd_bench", 1.5, 6)}cw_ck_a ck_a 0 2f
* ck2s route in skip_sel and rx_slice, and the clk_buf input of the ck4 divider
cw_ck ck 0 27f

* data through 50 ohm and an inverter like the retiming latch's output buffer
vd_su dsu_src 0 pwl(0 {vdd:.6g} 1e-8 {vdd:.6g})
rd_su dsu_src dsu_in 50
{inverter("dsu", "dsu_in", "d_su", "vdd_bench", 0.84, 1.68)}vd_ho dho_src 0 pwl(0 {vdd:.6g} 1e-8 {vdd:.6g})
rd_ho dho_src dho_in 50
{inverter("dho", "dho_in", "d_ho", "vdd_bench", 0.84, 1.68)}cw_d_su d_su 0 8f
cw_d_ho d_ho 0 8f

* cells under test, outputs loaded by wire and the next stage's data pins
xsu d_su ck q0_su q1_su vdd_dut 0 demux12
xho d_ho ck q0_ho q1_ho vdd_dut 0 demux12
cload_q0_su q0_su 0 10f
cload_q1_su q1_su 0 10f
cload_q0_ho q0_ho 0 10f
cload_q1_ho q1_ho 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit klu
save v(ck_src) v(dsu_src) v(dho_src) v(ck) v(d_su) v(d_ho) v(q0_su) v(q1_su) v(q0_ho) v(q1_ho) v(vdd_dut)
{chr(10).join(init)}
let step = 0
while step lt {CAPTURE_STEPS}
{loop}
  let step = step + 1
end
wrdata {name}.dat v(ck_src) v(ck) v(dsu_src) v(d_su) v(dho_src) v(d_ho)
{chr(10).join(report)}
quit
.endc
.end
"""


# reading results

def printed(output, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if not found:
            raise MeasureError(f"no value printed for {name}")
        values[name] = float(found[-1])
    return values


def columns(bench, path, names, run_in=False):
    data = bench.read_columns(path, len(names) + 1)
    if run_in:
        data = bench.run_in_columns(data)
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def nearest_after(times, when, within):
    """First of the sorted times after `when`, no later than `when + within`."""
    index = np.searchsorted(times, when)
    if index >= len(times) or times[index] > when + within:
        raise MeasureError(f"no crossing within {within * 1e12:.0f} ps after {when * 1e9:.3f} ns")
    return times[index]


def last_before(times, when):
    index = np.searchsorted(times, when) - 1
    if index < 0:
        raise MeasureError(f"no crossing before {when * 1e9:.3f} ns")
    return times[index]


# channel

def pulse_response(bench, zero, pulse, bit):
    """Single-bit response, less the run with the data held at 0, from the start of the bit's UI."""
    launch = bench.START + bit * bench.UI
    count = int(round(PULSE_UIS * bench.UI / PULSE_STEP)) + 1
    grid = launch + np.arange(count) * PULSE_STEP
    for time, _ in (zero, pulse):
        if time[0] > grid[0] or time[-1] < grid[-1]:
            raise MeasureError("the channel runs do not cover the pulse window")
    response = np.interp(grid, pulse[0], pulse[1]) - np.interp(grid, zero[0], zero[1])
    before = np.linspace(bench.START, launch, 200)
    residue = np.max(np.abs(np.interp(before, pulse[0], pulse[1]) - np.interp(before, zero[0], zero[1])))
    return response, residue


def clock_periods(bench, time, wave, periods, step):
    """The last whole clock periods of a wave, each from a rising source edge, sampled at `step`."""
    period = 2 * bench.UI
    samples = int(round(period / step))
    last = int(np.floor((time[-1] - bench.START - bench.UI) / period)) - 1
    first = last - periods + 1
    if first < 1:
        raise MeasureError("the run holds too few clock periods")
    rows = []
    for index in range(first, last + 1):
        start = bench.START + bench.UI + index * period
        rows.append(np.interp(start + np.arange(samples) * step, time, wave))
    return np.array(rows)


def crosstalk(bench, time, wave):
    rows = clock_periods(bench, time, wave, CROSSTALK_PERIODS, CROSSTALK_STEP)
    level = float(np.mean(rows))
    spread = float(np.max(np.abs(rows - rows.mean(axis=0))))
    return level, rows.mean(axis=0) - level, spread


# clock path

def pad_edges(bench, time, pad, middle, start):
    """Pad crossings paired with their source edge index n, checked against start + n UI."""
    pairs = []
    for direction, parity in ((+1, 1), (-1, 0)):
        for crossing in bench.crossings(time, pad, middle, direction):
            # the pad leaves its start state at its mean within a few ps, before any source edge
            if crossing < start + bench.UI:
                continue
            n = int(np.floor((crossing - start) / bench.UI))
            if n % 2 != parity:
                raise MeasureError(f"pad crossing at {crossing * 1e9:.3f} ns has the wrong direction")
            pairs.append((n, crossing))
    pairs.sort()
    indices = [n for n, _ in pairs]
    if indices != list(range(1, len(indices) + 1)):
        raise MeasureError("the clock pad misses or adds edges")
    return dict(pairs)


def follow(bench, earlier, time, wave, level):
    """Map each source edge to the first crossing of `wave` after its crossing in `earlier`,
    for a stage shorter than a clock period."""
    rising = bench.crossings(time, wave, level, +1)
    falling = bench.crossings(time, wave, level, -1)
    mapped = {}
    for n, when in earlier.items():
        times = rising if n % 2 else falling
        index = np.searchsorted(times, when)
        if index < len(times) and times[index] - when < 2 * bench.UI:
            mapped[n] = times[index]
    if len(set(mapped.values())) != len(mapped):
        raise MeasureError("two edges map to one crossing")
    return mapped


def by_count(bench, earlier, time, wave, level):
    """Map each source edge to a crossing of `wave` by counting, for a stage longer than a UI."""
    mapped = {}
    for direction, parity in ((+1, 1), (-1, 0)):
        times = bench.crossings(time, wave, level, direction)
        ordered = sorted(n for n in earlier if n % 2 == parity)
        for n, when in zip(ordered, times):
            if when <= earlier[n]:
                raise MeasureError("a clock edge leaves the line before it enters")
            mapped[n] = when
    return mapped


def settled_delays(bench, edges, reference, window, tolerance):
    """Mean delay from `reference` (a dict or a function of n) over the edges inside `window`,
    checked for settling by comparing its two halves."""
    delays = {1: [], 0: []}
    for n in sorted(edges):
        when = edges[n]
        if window[0] <= when <= window[1]:
            start = reference(n) if callable(reference) else reference.get(n)
            if start is not None:
                delays[n % 2].append(when - start)
    result = {}
    for parity, name in ((1, "rise"), (0, "fall")):
        values = np.array(delays[parity])
        if len(values) < 4:
            raise MeasureError(f"fewer than four settled {name} edges")
        half = len(values) // 2
        drift = np.mean(values[half:]) - np.mean(values[:half])
        if abs(drift) > tolerance:
            raise MeasureError(f"{name} delays still move by {drift * 1e12:.1f} ps, not settled")
        result[name] = float(np.mean(values))
        result[name + "_spread"] = float(np.ptp(values))
    return result


def source_time(bench, n):
    return bench.START + n * bench.UI


def clock_path(bench, time, wave, middle, vdd, lines, start, stop):
    pad = pad_edges(bench, time, wave["v(pad_c)"], middle, start)
    receiver = follow(bench, pad, time, wave["v(ckr)"], vdd / 2)
    window = (stop - 4.2e-9, stop)
    results = []
    for line in range(lines):
        ck = by_count(bench, receiver, time, wave[f"v(ck{line})"], vdd / 2)
        from_source = settled_delays(bench, ck, lambda n: start + n * bench.UI, window, CLOCK_CREEP)
        from_pad = settled_delays(bench, ck, pad, window, CLOCK_CREEP)
        results.append({"rise": from_source["rise"], "fall": from_source["fall"],
                        "pad_rise": from_pad["rise"], "pad_fall": from_pad["fall"]})
    return results


# slicers

def decision_edges(bench, time, ck, vdd, start):
    """ck crossings as {n: time}, for a clock whose delay from the source is under a UI."""
    edges = {}
    for direction, parity in ((+1, 1), (-1, 0)):
        for when in bench.crossings(time, ck, vdd / 2, direction):
            n = int(np.floor((when - bench.START) / bench.UI))
            if n % 2 != parity:
                raise MeasureError(f"ck crossing at {when * 1e9:.3f} ns is too late after its source edge")
            if when >= start:
                edges[n] = when
    return edges


def decisions(bench, time, wave, edges, vdd):
    """Slicer decision of each edge: the SR latch output just before the slicer's next decision."""
    result = {}
    for n, when in edges.items():
        output = wave["v(even_l)"] if n % 2 else wave["v(odd)"]
        read = when + 2 * bench.UI - 50e-12
        if read < time[-1]:
            result[n] = int(np.interp(read, time, output) > vdd / 2)
    return result


def threshold_crossing(count_low, values):
    """Level between the decisions of a monotonic sweep: `count_low` decisions lie below it."""
    ordered = np.asarray(values)
    if count_low <= 0 or count_low >= len(ordered):
        raise MeasureError("the sweep does not cross the threshold")
    return float((ordered[count_low - 1] + ordered[count_low]) / 2)


RAMP_PHASES = ("up", "down")


def ramp_plan(bench, delay):
    """Per edge: (phase, x). Each slicer sees vref + x and vref - x in turn, so half its decisions are 1."""
    stop = RAMP_SETTLE + RAMP_TIME + 2e-9
    plan = {}
    n = 1
    while source_time(bench, n) + delay < stop:
        when = source_time(bench, n) + delay
        phase = RAMP_PHASES[(n // 2) % 2]
        share = min(max((when - RAMP_SETTLE) / RAMP_TIME, 0.0), 1.0)
        plan[n] = (phase, (share - 0.5) * RAMP_SPAN)
        n += 1
    return plan, stop


def ramp_levels(plan, vref):
    return {n: vref + x if phase == "up" else vref - x for n, (phase, x) in plan.items()}


def bit_source(bench, levels, sample, gain, edge):
    """Source steps holding levels[n] at the pad around sample(n), changing mid-way."""
    ordered = sorted(levels)
    changes = []
    for previous, n in zip(ordered, ordered[1:]):
        changes.append(((sample(previous) + sample(n)) / 2, levels[n] / gain))
    return steps(changes, levels[ordered[0]] / gain, edge)


def ramp_offsets(plan, decided):
    """Offset of each slicer from its 'up' and 'down' decisions."""
    offsets = {}
    for parity, name in ((1, "even"), (0, "odd")):
        up = sorted((x, decided[n]) for n, (phase, x) in plan.items()
                    if phase == "up" and n % 2 == parity and n in decided)
        down = sorted((x, decided[n]) for n, (phase, x) in plan.items()
                      if phase == "down" and n % 2 == parity and n in decided)
        if len(up) < 4 or len(down) < 4:
            raise MeasureError(f"too few ramp decisions of the {name} slicer")
        up_x = [x for x, _ in up]
        down_x = [x for x, _ in down]
        from_up = threshold_crossing(sum(1 - d for _, d in up), up_x)
        from_down = -threshold_crossing(sum(d for _, d in down), down_x)
        offsets[name] = (from_up + from_down) / 2
    return offsets


def vernier_plan(start):
    """Per edge from `start`: offset of the data step before it from its expected ck crossing.
    Each slicer's offsets step by VERNIER_STEP from one decision to its next."""
    count = int(round(2 * VERNIER_RANGE / VERNIER_STEP)) + 1
    plan = {}
    for m in range(count):
        for parity in (1, 0):
            n = start + 2 * m + (1 - parity)
            plan[n] = VERNIER_CENTRE - VERNIER_RANGE + m * VERNIER_STEP
    return plan


def aperture(bench, time, pad, edges, decided, plan, thresholds, new_level):
    """Effective sampling instant less the ck crossing, from the decisions of the vernier."""
    result = {}
    for parity, name in ((1, "even"), (0, "odd")):
        rows = []
        for n in sorted(plan):
            if n % 2 != parity or n not in decided or n not in edges:
                continue
            new = decided[n] == new_level[n]
            direction = 1 if new_level[n] else -1
            crossings = bench.crossings(time, pad, thresholds[name], direction)
            near = crossings[np.argmin(np.abs(crossings - edges[n] - plan[n]))]
            rows.append((near - edges[n], new))
        rows.sort()
        news = sum(1 for _, new in rows if new)
        if news == 0 or news == len(rows):
            raise MeasureError(f"the vernier of the {name} slicer does not reach its sampling instant")
        result[name] = threshold_crossing(news, [offset for offset, _ in rows])
    return result


def resolution_plan(bench, input_v):
    """Per edge: the input against vref. Each slicer sees +input_v and -input_v in turn, so that
    every decision changes its SR latch."""
    count = int(round(RESOLUTION_TIME / bench.UI))
    return {n: input_v if (n // 2) % 2 == 0 else -input_v for n in range(1, count + 1)}


def decision_time(time, q, qb, start, deadline, one, vdd):
    """Time from `start` until q and qb are full (beyond RESOLUTION_FULL of vdd from each rail) and
    the right way round for a decision of `one`, staying so until `deadline`; None when they are
    not by then."""
    high = (1 - RESOLUTION_FULL) * vdd
    low = RESOLUTION_FULL * vdd
    if not one:
        q, qb = qb, q
    inside = (time > start) & (time < deadline)
    times = np.concatenate([[start], time[inside], [deadline]])
    margin = np.minimum(np.interp(times, time, q) - high, low - np.interp(times, time, qb))
    if margin[-1] <= 0:
        return None
    short = np.nonzero(margin <= 0)[0]
    if not len(short):
        return 0.0
    last = short[-1]
    t0, t1 = times[last], times[last + 1]
    m0, m1 = margin[last], margin[last + 1]
    return float(t0 + (0 - m0) * (t1 - t0) / (m1 - m0) - start)


def resolution_decisions(time, wave, edges, plan, vdd):
    """Slowest decision time of each slicer for each sign of its input, over the edges after
    RESOLUTION_JUDGED, each judged until the next ck crossing ends its evaluation phase; None
    where a decision was not full and right by then."""
    outputs = {"even": ("v(even_l)", "v(even_lb)"), "odd": ("v(odd)", "v(oddb)")}
    times = {(slicer, sign): [] for slicer in outputs for sign in "+-"}
    for n in sorted(plan):
        if n not in edges or n + 1 not in edges or edges[n] < RESOLUTION_JUDGED:
            continue
        slicer = "even" if n % 2 else "odd"
        q, qb = outputs[slicer]
        times[(slicer, "+" if plan[n] > 0 else "-")].append(
            decision_time(time, wave[q], wave[qb], edges[n], edges[n + 1], plan[n] > 0, vdd))
    found = {}
    for (slicer, sign), values in times.items():
        if len(values) < RESOLUTION_DECISIONS:
            raise MeasureError(f"too few judged decisions of the {slicer} slicer at {sign} input")
        found[(slicer, sign)] = None if None in values else max(values)
    return found


def write_resolution(path, resolved):
    lines = ["# input_mv  slowest decision of each slicer and input sign in ps, ck crossing to full SR "
             "outputs, or unresolved",
             "# input_mv even+ even- odd+ odd-"]
    for input_v in sorted(resolved["points"]):
        found = resolved["points"][input_v]
        cells = ["unresolved" if found[key] is None else f"{found[key] * 1e12:.1f}"
                 for key in (("even", "+"), ("even", "-"), ("odd", "+"), ("odd", "-"))]
        lines.append(f"{input_v * 1e3:.2f} " + " ".join(cells))
    lines.append(f"# resolution {resolved['resolution'] * 1e3:.2f} mV")
    path.write_text("\n".join(lines) + "\n")


# skip

def skip_plan(bench):
    """skp toggle times. Each slip moves the strobes by 1 ns, so a 10 ns spacing puts every
    toggle 1 ns later in the ck4 period than the one before."""
    return [SKIP_FIRST + index * SKIP_SPACING for index in range(SKIP_TOGGLES)]


def skip_moves(bench, toggles, strobes):
    """Latency from each skp crossing to the first strobe that moves, and each slip in UI."""
    period = 8 * bench.UI
    gaps = np.diff(strobes)
    moved = [index + 1 for index, gap in enumerate(gaps) if gap > period + bench.UI]
    normal = [gap for gap in gaps if gap <= period + bench.UI]
    if normal and np.max(np.abs(np.array(normal) - period)) > 0.1 * bench.UI:
        raise MeasureError("a strobe moved by a fraction of a slip")
    if len(moved) != len(toggles):
        raise MeasureError(f"{len(toggles)} skp toggles but {len(moved)} moved strobes")
    latencies = []
    slips = []
    for toggle, index in zip(toggles, moved):
        latency = strobes[index] - toggle
        if not 0 < latency < 4 * period:
            raise MeasureError(f"the strobe moved {latency * 1e9:.2f} ns after its toggle")
        latencies.append(latency)
        slips.append((gaps[index - 1] - period) / bench.UI)
    return np.array(latencies), np.array(slips)


# demux12 capture window

def capture_requirements(bench, output, time, wave, vdd):
    """Setup and hold needed at the demux12 pins, worst of both data directions, by capture edge."""
    found = {}
    for index in range(len(CAPTURE_EVENTS)):
        values = re.findall(rf"^capture{index} = (\S+) (\S+) (\S+) (\S+)", output, re.MULTILINE)
        if not values:
            raise MeasureError(f"capture{index} was not printed")
        passing, failing, passed, failed = (float(value) for value in values[-1])
        if not (passed and failed):
            raise MeasureError(f"capture search {index} never saw both results")
        found[index] = (passing + failing) / 2
    clock_rise = bench.crossings(time, wave["v(ck)"], vdd / 2, +1)
    clock_fall = bench.crossings(time, wave["v(ck)"], vdd / 2, -1)
    needed = {}
    for index, (cell, clock, sign, before, after, _, _) in enumerate(CAPTURE_EVENTS):
        suffix = "su" if cell == "setup" else "ho"
        edge_time = CAPTURE_CLOCK[clock]
        pins = clock_rise if clock.startswith("rise") else clock_fall
        clock_delay = nearest_after(pins, edge_time, bench.UI) - edge_time
        # the source carries the complement
        source_direction = -1 if after > before else +1
        sources = bench.crossings(time, wave[f"v(d{suffix}_src)"], vdd / 2, source_direction)
        step = sources[np.argmin(np.abs(sources - edge_time - sign * found[index]))]
        pins_data = bench.crossings(time, wave[f"v(d_{suffix})"], vdd / 2, -source_direction)
        data_delay = nearest_after(pins_data, step, bench.UI) - step
        if cell == "setup":
            value = found[index] + clock_delay - data_delay
        else:
            value = found[index] + data_delay - clock_delay
        key = (cell, "rise" if clock.startswith("rise") else "fall")
        needed[key] = max(needed.get(key, -np.inf), value)
    return needed


# receiver from the lane's start state: strobe mapping, tree latency and tree margins

def prbs7(seed, count):
    """x^7 + x^6 + 1, each bit the xor of the bits 6 and 7 before it."""
    state = [(seed >> bit) & 1 for bit in range(7)]
    bits = []
    for _ in range(count):
        new = state[6] ^ state[5]
        state = [new] + state[:6]
        bits.append(new)
    return bits


def small_class(n):
    """Amplitude class of edge n: the bits of each stream go small, small, large, large."""
    return (n // 2) % 4 < 2


# how long before the end of the receiver run a decision must come for a change to be seen in
# the stream, in a first-stage output, and in q0 at a later strobe
TREE_SEEN = {"stream": 1.5e-9, "stage": 4e-9, "q0": 8.5e-9}


def tree_window(bench, sample, stop, seen):
    return [n for n in range(8, 400) if bench.START + TREE_SETTLED <= sample(n) <= stop - seen]


def covers(pattern, windows):
    """Toggles that the tree measurement needs, for either phase of each divider."""
    def toggles(n, back):
        return n - back >= 0 and pattern[n] != pattern[n - back]
    for parity in (0, 1):
        stream = [n for n in windows["stream"] if n % 2 == parity]
        if not any(toggles(n, 2) and small_class(n) for n in stream):
            return False
        if not any(toggles(n, 2) and not small_class(n) for n in stream):
            return False
        stage = [n for n in windows["stage"] if n % 2 == parity]
        for half in (0, 1):
            if not any(toggles(n, 4) for n in stage if (n // 2) % 2 == half):
                return False
    for residue in range(8):
        if not any(toggles(n, 8) for n in windows["q0"] if n % 8 == residue):
            return False
    return True


def tree_pattern(bench, sample, stop):
    count = int((stop - bench.START) / bench.UI) + 4
    windows = {name: tree_window(bench, sample, stop, seen) for name, seen in TREE_SEEN.items()}
    for seed in range(1, 128):
        pattern = prbs7(seed, count)
        if covers(pattern, windows):
            return pattern, seed
    raise MeasureError("no PRBS7 phase gives the toggles that the tree measurement needs")


def edge_map(bench, time, ck, vdd, delays, start):
    """ck crossings after `start` as {n: time}, each checked against its expected arrival."""
    edges = {}
    for direction, name, parity in ((+1, "rise", 1), (-1, "fall", 0)):
        for when in bench.crossings(time, ck, vdd / 2, direction):
            if when < start:
                continue
            offset = (when - bench.START - delays[name]) / bench.UI
            n = 2 * int(round((offset - parity) / 2)) + parity
            if abs(offset - n) > 0.25:
                raise MeasureError(f"ck {name} at {when * 1e9:.3f} ns is far from its expected time")
            edges[n] = when
    return edges


def strobe_words(bench, time, wave, strobes, vdd):
    words = []
    for strobe in strobes:
        words.append([int(np.interp(strobe, time, wave[f"v(q{bit})"]) > vdd / 2) for bit in range(8)])
    return words


def strobe_edges(pattern, words, first_edge):
    """Edge index of q0 at each strobe: the unique n with pattern[n + j] == q_j."""
    result = []
    for word in words:
        matches = [n for n in range(first_edge, len(pattern) - 7) if pattern[n:n + 8] == word]
        if len(matches) != 1:
            raise MeasureError(f"a word matches the sent pattern at {len(matches)} places")
        result.append(matches[0])
    steps = np.diff(result)
    if len(result) < 2 or np.any(steps != 8):
        raise MeasureError("successive strobes do not move by 8 edges")
    return result


def change_delays(bench, time, wave, trigger, vdd, start, classify=None):
    """Delay from the latest trigger crossing to each change of `wave`, split by class."""
    delays = {}
    for when in np.sort(np.concatenate([bench.crossings(time, wave, vdd / 2, +1),
                                        bench.crossings(time, wave, vdd / 2, -1)])):
        if when < start:
            continue
        cause = last_before(trigger, when)
        if when - cause > 2 * bench.UI:
            raise MeasureError(f"a change at {when * 1e9:.3f} ns has no recent clock edge")
        key = classify(cause) if classify else "all"
        delays.setdefault(key, []).append(when - cause)
    return {key: np.array(values) for key, values in delays.items()}


def capture_margins(launches, earliest, latest, captures, setup, hold):
    """Setup and hold left at each capture edge, for data launched at `launches` plus a delay."""
    nominal = (earliest + latest) / 2
    setups = []
    holds = []
    for when in captures:
        index = np.searchsorted(launches + nominal, when) - 1
        if index < 0 or index + 1 >= len(launches):
            continue
        setups.append(when - (launches[index] + latest) - setup)
        holds.append(launches[index + 1] + earliest - when - hold)
    if not setups:
        raise MeasureError("no capture edge lies between two launches")
    return min(setups), min(holds)


# runs

SLICER_CLOCK_GUESS = 0.28e-9
CHANNEL_ZERO_STOP = 25e-9
TREE_CAPTURES_FROM = 14e-9
TREE_CLOCK_FROM = 12e-9

RECEIVER_SAVES = (["v(pad_c)", "v(xrx.ck)", "v(xrx.even_l)", "v(xrx.even)", "v(xrx.odd)", "v(xrx.ck2s)", "v(xrx.ea)",
                   "v(xrx.eb)", "v(xrx.oa)", "v(xrx.ob)", "v(ck4)"] + [f"v(q{bit})" for bit in range(8)])


def simulate(bench, env, name, text, names, run_in=False):
    output, _ = bench.run_ngspice(env, name, text)
    if names is None:
        return output
    time, wave = columns(bench, env["dir"] / f"{name}.dat", names, run_in)
    return output, time, wave


def pad_levels(bench, env):
    output = simulate(bench, env, "levels", levels_deck(bench, env), None)
    return printed(output, ("pad_d_low", "pad_d_high", "pad_c_low", "pad_c_high", "vref_level",
                            "termination_gain"))


def channel(bench, env):
    stop = bench.START + (PULSE_BIT + PULSE_UIS + 1) * bench.UI
    count = int(round((CHANNEL_ZERO_STOP - bench.START) / bench.UI)) + 2
    zero = [0] * count
    single = [0] * (PULSE_BIT + PULSE_UIS + 4)
    single[PULSE_BIT] = 1
    saves = ["v(pad_d)", "v(vref)", "v(pad_c)"]
    zero_saves = saves + ["v(xclkrx.ref)"]
    _, zero_time, zero_wave = simulate(
        bench, env, "channel_zero",
        channel_deck(bench, env, "channel_zero", zero, CHANNEL_ZERO_STOP, zero_saves), zero_saves)
    _, pulse_time, pulse_wave = simulate(
        bench, env, "channel_pulse", channel_deck(bench, env, "channel_pulse", single, stop, saves), saves)
    zero_input = zero_wave["v(pad_d)"] - zero_wave["v(vref)"]
    pulse_input = pulse_wave["v(pad_d)"] - pulse_wave["v(vref)"]
    response, residue = pulse_response(bench, (zero_time, zero_input), (pulse_time, pulse_input), PULSE_BIT)
    if residue > 0.5e-3:
        raise MeasureError(f"the two channel runs differ by {residue * 1e3:.2f} mV before the pulse")
    level, periodic, spread = crosstalk(bench, zero_time, zero_input)
    if spread > 1e-3:
        raise MeasureError(f"the crosstalk changes by {spread * 1e3:.2f} mV between periods")
    reference = float(np.mean(clock_periods(bench, zero_time, zero_wave["v(xclkrx.ref)"], 2, 20e-12)))
    return {"pulse": response, "level_zero": level, "crosstalk": periodic, "reference": reference,
            "residue": residue, "spread": spread}


def clock_run(bench, env, levels, reference, name, codes, temp, vdd_rx):
    text = clock_deck(bench, env, name, codes, temp, vdd_rx, reference, CLOCK_STOP)
    names = ["v(pad_c)", "v(ckr)"] + [f"v(ck{index})" for index in range(len(codes))]
    output, time, wave = simulate(bench, env, name, text, names)
    applied = re.findall(r"Doing analysis at TEMP = (\S+)", output)
    if not applied or abs(float(applied[-1]) - temp) > 1e-6:
        raise MeasureError(f"{name} did not run at {temp} C")
    middle = (levels["pad_c_low"] + levels["pad_c_high"]) / 2
    return clock_path(bench, time, wave, middle, env["vdd"], len(codes), CLOCK_START, CLOCK_STOP)


# the drift table

def grid_index(table, temp, vdd):
    """(temperature index, supply index) of a grid point, or None off the grid."""
    temps = np.flatnonzero(np.abs(table["temps"] - temp) < 1e-6)
    vdds = np.flatnonzero(np.abs(table["vdds"] - vdd) < 1e-9)
    if not len(temps) or not len(vdds):
        return None
    return int(temps[0]), int(vdds[0])


def inside_grid(table, temp, vdd):
    return (table["temps"][0] - 1e-6 <= temp <= table["temps"][-1] + 1e-6
            and table["vdds"][0] - 1e-9 <= vdd <= table["vdds"][-1] + 1e-9)


def bilinear_delays(table, temp, vdd):
    """Each code's delay at (temp, vdd), straight between the nearest grid points."""
    if not inside_grid(table, temp, vdd):
        raise MeasureError(f"{temp:g} C and {vdd:g} V lie outside the drift table")
    result = []
    for delays in table["delays"]:
        by_vdd = [np.interp(temp, table["temps"], delays[:, column]) for column in range(len(table["vdds"]))]
        result.append(float(np.interp(vdd, table["vdds"], by_vdd)))
    return np.array(result)


def drift_table_values(table):
    """The table as parameter-file values, each code's delays temperature by temperature, the
    supplies in order within each."""
    values = {"drift_codes": np.array(table["codes"], dtype=float), "drift_temps_c": np.array(table["temps"]),
              "drift_vdds_v": np.array(table["vdds"])}
    for code, delays in zip(table["codes"], table["delays"]):
        values[f"drift_delay_code{code}_s"] = np.asarray(delays).reshape(-1)
    return values


def drift_table_from(values, source):
    """The table of parameter-file values, checked: the project's codes, at least five
    temperatures and three supplies in rising order, and a positive delay at every grid point."""
    codes = [float(code) for code in values["drift_codes"]]
    if codes != [float(code) for code in DRIFT_CODES]:
        raise MeasureError(f"{source}: drift_codes must be {' '.join(str(code) for code in DRIFT_CODES)}")
    temps = np.asarray(values["drift_temps_c"], dtype=float)
    vdds = np.asarray(values["drift_vdds_v"], dtype=float)
    if len(temps) < 5 or len(vdds) < 3:
        raise MeasureError(f"{source}: the drift table needs at least five temperatures and three supplies")
    if np.any(np.diff(temps) <= 0) or np.any(np.diff(vdds) <= 0):
        raise MeasureError(f"{source}: the drift table's temperatures and supplies must rise")
    delays = []
    for code in DRIFT_CODES:
        key = f"drift_delay_code{code}_s"
        row = np.asarray(values[key], dtype=float)
        if row.size != temps.size * vdds.size:
            raise MeasureError(f"{source}: {key} holds {row.size} values, not {temps.size * vdds.size}")
        if np.any(row <= 0):
            raise MeasureError(f"{source}: {key} must be positive")
        delays.append(row.reshape(temps.size, vdds.size))
    return {"codes": list(DRIFT_CODES), "temps": temps, "vdds": vdds, "delays": np.array(delays)}


def drift_table_lines(table):
    lines = []
    for key, value in drift_table_values(table).items():
        text = " ".join(str(int(item)) for item in value) if key == "drift_codes" else \
            " ".join(number(item) for item in value)
        lines.append(f"{key} = {text}")
    return lines


def key_values(path):
    """The `key = values` lines of a parameter or drift table file, whose first line is a comment."""
    if not Path(path).is_file():
        raise MeasureError(f"{path} is missing")
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: the first line must be a comment")
    values = {}
    for number_, line in enumerate(lines, start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        if "=" not in content:
            raise MeasureError(f"{path}:{number_}: no '=' in '{content}'")
        key, text = (part.strip() for part in content.split("=", 1))
        if key in values:
            raise MeasureError(f"{path}:{number_}: {key} given twice")
        if not text:
            raise MeasureError(f"{path}:{number_}: {key} has no value")
        values[key] = text.split()
    return values


def read_drift_table(path):
    """A drift table file (tests/cases/drift_<corner>.txt): a comment naming its generator, then
    the drift keys alone."""
    values = {}
    for key, items in key_values(path).items():
        if key not in DRIFT_KEYS:
            raise MeasureError(f"{path}: {key} is unknown")
        try:
            values[key] = [float(item) for item in items]
        except ValueError:
            raise MeasureError(f"{path}: {key} is not numeric") from None
    missing = [key for key in DRIFT_KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path}: missing {missing}")
    return drift_table_from(values, path)


def period_change(fresh, kept, period):
    """fresh - kept with each moved by whole clock periods to within half a period, and the whole
    periods taken off. A run that counts its ck edges a period apart measures the same circuit:
    the deskew line can swallow or split its first pulse in one run and not in another."""
    fresh = np.asarray(fresh, dtype=float)
    kept = np.asarray(kept, dtype=float)
    change = (fresh - kept + period / 2) % period - period / 2
    return change, np.round((fresh - kept - change) / period).astype(int)


def counted_means(runs, reference, period):
    """Each code's mean of the rising and falling delays from the clock pad, each edge first moved
    by whole periods to within half a period of the reference (a table's delays), and the
    periods moved, both edges added."""
    rise, rise_moved = period_change([run["pad_rise"] for run in runs], reference, period)
    fall, fall_moved = period_change([run["pad_fall"] for run in runs], reference, period)
    return np.asarray(reference, dtype=float) + (rise + fall) / 2, rise_moved + fall_moved


def model_delays(bench, table_path, temp, vdd):
    """The model's interpolation of a drift table file at (temp, vdd), one delay a code."""
    result = subprocess.run([bench.tool("drift_table"), "--table", str(table_path), "--temp-c", f"{temp:.9g}",
                             "--vdd-v", f"{vdd:.9g}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("drift_table failed: " + (result.stderr.strip() or result.stdout[-400:]))
    found = dict(re.findall(r"^(delay_code\d+_s)\s*=\s*(\S+)$", result.stdout, re.M))
    names = [f"delay_code{code}_s" for code in DRIFT_CODES]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("drift_table printed no " + ", ".join(missing))
    return np.array([float(found[name]) for name in names])


def mean_delays(runs):
    """Each code's mean of the rising and falling delays from the clock pad."""
    return np.array([(run["pad_rise"] + run["pad_fall"]) / 2 for run in runs])


def drift_check(bench, table_path, runs, temp, vdd):
    """Fresh clock-path delays at (temp, vdd) against a drift table: at a grid point against its
    own entry, elsewhere against the model's interpolation. Returns the figures, each a largest
    change in seconds, and a line for each code."""
    table = read_drift_table(table_path)
    index = grid_index(table, temp, vdd)
    lines = []
    if index is not None:
        kept = table["delays"][:, index[0], index[1]]
        fresh, moved = counted_means(runs, kept, bench.CLOCK_PERIOD)
        change = fresh - kept
        for code, value, periods in zip(DRIFT_CODES, change, moved):
            lines.append(f"code {code}: {value * 1e12:+.2f} ps against the table's entry at {temp:g} C and "
                         f"{vdd:.3f} V" + (f", edges counted {periods:+d} periods apart" if periods else ""))
        return {"drift_table_change": float(np.max(np.abs(change)))}, lines

    # off the grid, with the bilinear interpolation beside the model's for comparison
    interpolated = model_delays(bench, table_path, temp, vdd)
    fresh, moved = counted_means(runs, interpolated, bench.CLOCK_PERIOD)
    change = fresh - interpolated
    linear = fresh - bilinear_delays(table, temp, vdd)
    for code, value, straight, periods in zip(DRIFT_CODES, change, linear, moved):
        lines.append(f"code {code}: {value * 1e12:+.2f} ps against the model's interpolation at {temp:g} C and "
                     f"{vdd:.3f} V, {straight * 1e12:+.2f} ps against a bilinear one"
                     + (f", edges counted {periods:+d} periods apart" if periods else ""))
    return {"drift_interpolation": float(np.max(np.abs(change))), "drift_bilinear": float(np.max(np.abs(linear)))}, lines


def slicers(bench, env, levels):
    vdd = env["vdd"]
    gain = levels["termination_gain"]
    vref = levels["vref_level"]
    names = ["v(pad_d)", "v(vref)", "v(ck)", "v(even_l)", "v(odd)"]

    plan, stop = ramp_plan(bench, SLICER_CLOCK_GUESS)
    data = bit_source(bench, ramp_levels(plan, vref),
                      lambda n: source_time(bench, n) + SLICER_CLOCK_GUESS, gain, bench.SOURCE_EDGE)
    _, time, wave = simulate(bench, env, "slicer_ramp", slicer_deck(bench, env, "slicer_ramp", data, stop),
                             names)
    edges = decision_edges(bench, time, wave["v(ck)"], vdd, 0.0)
    offsets = ramp_offsets(plan, decisions(bench, time, wave, edges, vdd))
    delays = settled_delays(bench, edges, lambda n: source_time(bench, n), (5e-9, stop), 2e-12)
    thresholds = {name: vref + offsets[name] for name in offsets}

    # every bit changes, and the step before it moves through the slicer's sampling instant
    plan = vernier_plan(3)
    changes = []
    for n in sorted(plan):
        expected = source_time(bench, n) + delays["rise" if n % 2 else "fall"]
        level = thresholds["even"] + LARGE_INPUT if n % 2 else thresholds["odd"] - LARGE_INPUT
        changes.append((expected + plan[n], level / gain))
    new_level = {n: n % 2 for n in plan}
    stop = source_time(bench, max(plan)) + 3 * bench.UI
    data = steps(changes, (thresholds["odd"] - LARGE_INPUT) / gain, bench.SOURCE_EDGE)
    _, time, wave = simulate(bench, env, "slicer_vernier",
                             slicer_deck(bench, env, "slicer_vernier", data, stop), names)
    edges = decision_edges(bench, time, wave["v(ck)"], vdd, 0.0)
    decided = decisions(bench, time, wave, edges, vdd)
    apertures = aperture(bench, time, wave["v(pad_d)"], edges, decided, plan, thresholds, new_level)
    return {"offset": offsets, "aperture": apertures}


# the tree's first stage on both streams, clocked by ck2 in place of ck2s, as their real load
TREE_INPUTS = """xdm_even even ck2 ea eb vdd_rx 0 demux12
xdm_odd odd ck2 oa ob vdd_rx 0 demux12
cw_ea ea 0 6f
cw_eb eb 0 6f
cw_oa oa 0 6f
cw_ob ob 0 6f
"""
RESOLUTION_SAVES = ("v(pad_d)", "v(vref)", "v(ck)", "v(even_l)", "v(even_lb)", "v(odd)", "v(oddb)")


def resolution_run(bench, env, levels, name, input_v):
    """One run of the resolution search: every slicer decision at vref +- input_v."""
    plan = resolution_plan(bench, input_v)
    stop = source_time(bench, max(plan)) + 2 * bench.UI
    data = bit_source(bench, {n: levels["vref_level"] + x for n, x in plan.items()},
                      lambda n: source_time(bench, n) + SLICER_CLOCK_GUESS, levels["termination_gain"],
                      bench.SOURCE_EDGE)
    text = slicer_deck(bench, env, name, data, stop, RESOLUTION_SAVES, TREE_INPUTS)
    _, time, wave = simulate(bench, env, name, text, list(RESOLUTION_SAVES))
    edges = decision_edges(bench, time, wave["v(ck)"], env["vdd"], 0.0)
    return resolution_decisions(time, wave, edges, plan, env["vdd"])


def resolution(bench, env, levels):
    """Smallest input against vref's dc level at which both slicers decide fully and rightly, for
    both signs, within their evaluation phase; RESOLUTION_TOP is tried first, then bisection."""
    points = {}
    low, high = 0.0, RESOLUTION_TOP
    trials = [high] + [None] * RESOLUTION_STEPS
    for index, trial in enumerate(trials):
        input_v = (low + high) / 2 if trial is None else trial
        found = resolution_run(bench, env, levels, f"slicer_resolution_{index}", input_v)
        points[input_v] = found
        if all(value is not None for value in found.values()):
            high = input_v
        elif trial is not None:
            raise MeasureError(f"the slicers do not resolve {input_v * 1e3:.1f} mV within their evaluation phase")
        else:
            low = input_v
    return {"resolution": high, "points": points}


def skip(bench, env):
    toggles = skip_plan(bench)
    level = 0.0
    changes = []
    for when in toggles:
        level = "{vdd}" if level == 0.0 else 0.0
        changes.append((when, level))
    stop = toggles[-1] + SKIP_FOLLOW
    text = skip_deck(bench, env, "skip", steps(changes, 0.0, bench.SOURCE_EDGE), stop)
    _, time, wave = simulate(bench, env, "skip", text, ["v(skp)", "v(ck)", "v(ck2s)", "v(ck4)"])
    vdd = env["vdd"]
    crossings = np.sort(np.concatenate([bench.crossings(time, wave["v(skp)"], vdd / 2, +1),
                                        bench.crossings(time, wave["v(skp)"], vdd / 2, -1)]))
    if len(crossings) != len(toggles):
        raise MeasureError("skp did not toggle as planned")
    strobes = bench.crossings(time, wave["v(ck4)"], vdd / 2, -1)
    latencies, slips = skip_moves(bench, crossings, strobes)
    return {"latency": float(np.mean(latencies)), "latency_min": float(np.min(latencies)),
            "latency_max": float(np.max(latencies)), "slip": float(np.mean(slips)),
            "slip_spread": float(np.ptp(slips))}


def captures(bench, env):
    names = ["v(ck_src)", "v(ck)", "v(dsu_src)", "v(d_su)", "v(dho_src)", "v(d_ho)"]
    output, time, wave = simulate(bench, env, "capture", capture_deck(bench, env, "capture"), names)
    return capture_requirements(bench, output, time, wave, env["vdd"])


def receiver(bench, env, levels, clock, slicer, needed):
    vdd = env["vdd"]
    stop = bench.START + TREE_STROBE_AFTER + 8 * bench.UI + 0.4e-9

    def sample(n):
        return (source_time(bench, n) + clock["rise" if n % 2 else "fall"]
                + slicer["aperture"]["even" if n % 2 else "odd"])

    pattern, seed = tree_pattern(bench, sample, stop)
    levels_by_edge = {}
    for n in range(len(pattern)):
        threshold = levels["vref_level"] + slicer["offset"]["even" if n % 2 else "odd"]
        swing = SMALL_INPUT if small_class(n) else LARGE_INPUT
        levels_by_edge[n] = threshold + (swing if pattern[n] else -swing)
    data = bit_source(bench, levels_by_edge, lambda n: sample(n) + bench.RUN_IN, levels["termination_gain"],
                      bench.SOURCE_EDGE)
    pad_mean = (levels["pad_d_low"] + levels["pad_d_high"]) / 2
    _, time, wave = simulate(bench, env, "receiver", receiver_deck(bench, env, "receiver", data, stop,
                                                                   RECEIVER_SAVES, pad_mean), RECEIVER_SAVES,
                           run_in=True)
    result = receiver_results(bench, time, wave, vdd, pattern, clock, needed, stop)
    result["seed"] = seed
    return result


def receiver_results(bench, time, wave, vdd, pattern, clock, needed, stop):
    # the edge map starts a UI early, since each sampling instant of the pattern's windows lies an
    # aperture after its ck crossing
    settled = bench.START + TREE_SETTLED
    edges = edge_map(bench, time, wave["v(xrx.ck)"], vdd, clock, settled - bench.UI)

    # shortest phase of ck from the start, where the dividers may count a runt or not
    phases = np.diff(np.sort(np.concatenate([bench.crossings(time, wave["v(xrx.ck)"], vdd / 2, +1),
                                             bench.crossings(time, wave["v(xrx.ck)"], vdd / 2, -1)])))
    delays = settled_delays(bench, edges, lambda n: source_time(bench, n),
                            (bench.START + TREE_CLOCK_FROM, stop), CLOCK_CREEP)

    # strobe mapping
    strobes = bench.crossings(time, wave["v(ck4)"], vdd / 2, -1)
    mapped = strobes[strobes > bench.START + TREE_CAPTURES_FROM]
    words = strobe_words(bench, time, wave, mapped, vdd)
    firsts = strobe_edges(pattern, words, 0)
    later = [index for index, strobe in enumerate(mapped) if strobe > bench.START + TREE_STROBE_AFTER]
    if not later:
        raise MeasureError("no strobe after START + 20 ns")
    chosen = later[0]

    # tree latency, from the decision of q0's edge to q0 at the tree output, at every strobe whose
    # q0 edge came after the clock settled; each strobe holds the edge 8 after the one before
    q0 = np.sort(np.concatenate([bench.crossings(time, wave["v(q0)"], vdd / 2, +1),
                                 bench.crossings(time, wave["v(q0)"], vdd / 2, -1)]))
    first_mapped = int(np.searchsorted(strobes, mapped[0]))
    latencies = []
    for index in range(1, len(strobes)):
        edge = firsts[0] + 8 * (index - first_mapped)
        changes = q0[(q0 > strobes[index - 1]) & (q0 < strobes[index])]
        if len(changes) and edge in edges:
            latencies.append(changes[-1] - edges[edge])
    if not latencies:
        raise MeasureError("q0 never changed at a strobe after the clock settled")

    # tree margins
    ck2s_rise = bench.crossings(time, wave["v(xrx.ck2s)"], vdd / 2, +1)
    ck2s_fall = bench.crossings(time, wave["v(xrx.ck2s)"], vdd / 2, -1)
    ck4_rise = bench.crossings(time, wave["v(ck4)"], vdd / 2, +1)
    ck4_fall = strobes
    window = (bench.START + TREE_CAPTURES_FROM, stop - 1e-9)

    def inside(times):
        return times[(times >= window[0]) & (times <= window[1])]

    # slicer clock to q in place, each output change from the ck crossing that decided it
    rises = np.array(sorted(when for n, when in edges.items() if n % 2 == 1))
    falls = np.array(sorted(when for n, when in edges.items() if n % 2 == 0))
    by_time = {when: n for n, when in edges.items()}
    clock_to_q = {}
    for output, trigger in (("v(xrx.even_l)", rises), ("v(xrx.odd)", falls)):
        found = change_delays(bench, time, wave[output], trigger, vdd, settled + bench.UI,
                              lambda cause: "small" if small_class(by_time[cause]) else "large")
        for kind, values in found.items():
            clock_to_q[kind] = max(clock_to_q.get(kind, 0.0), float(np.max(values)))
    if set(clock_to_q) != {"small", "large"}:
        raise MeasureError("the slicers did not change after both small and large inputs")

    details = {}
    windows = {}
    first_stage = []
    for stream, back in (("v(xrx.even)", 1), ("v(xrx.odd)", 0)):
        classes = change_delays(bench, time, wave[stream], falls, vdd, settled + bench.UI,
                                lambda cause, back=back: "small" if small_class(by_time[cause] - back)
                                else "large")
        if set(classes) != {"small", "large"}:
            raise MeasureError(f"{stream} did not change after both small and large inputs")
        latest = max(np.max(values) for values in classes.values())
        earliest = min(np.min(values) for values in classes.values())
        windows[stream[6:-1]] = (earliest, latest)
        for kind, captures_at in (("rise", ck2s_rise), ("fall", ck2s_fall)):
            margins = capture_margins(falls, earliest, latest, inside(captures_at),
                                      needed[("setup", kind)], needed[("hold", kind)])
            details[(stream[6:-1], kind)] = margins
            first_stage.append(margins)
    second_stage = []
    for output in ("v(xrx.ea)", "v(xrx.eb)", "v(xrx.oa)", "v(xrx.ob)"):
        changes = change_delays(bench, time, wave[output], ck2s_rise, vdd, settled)
        if "all" not in changes:
            raise MeasureError(f"{output} never changed")
        windows[output[6:-1]] = (np.min(changes["all"]), np.max(changes["all"]))
        for kind, captures_at in (("rise", ck4_rise), ("fall", ck4_fall)):
            margins = capture_margins(ck2s_rise, np.min(changes["all"]), np.max(changes["all"]),
                                      inside(captures_at), needed[("setup", kind)], needed[("hold", kind)])
            details[(output[6:-1], kind)] = margins
            second_stage.append(margins)
    logic = []
    for bit in range(8):
        changes = change_delays(bench, time, wave[f"v(q{bit})"], ck4_rise, vdd, settled)
        if "all" in changes:
            logic.append(capture_margins(ck4_rise, np.min(changes["all"]), np.max(changes["all"]),
                                         inside(ck4_fall), 0.0, 0.0))
            low, high = windows.get("q", (np.inf, -np.inf))
            windows["q"] = (min(low, np.min(changes["all"])), max(high, np.max(changes["all"])))
    if not logic:
        raise MeasureError("no tree output changed")

    # clock offsets inside the tree
    for name, later, earlier in (("ck2s_rise", ck2s_rise, rises), ("ck2s_fall", ck2s_fall, rises),
                                 ("ck4_rise", ck4_rise, ck2s_fall), ("ck4_fall", ck4_fall, ck2s_fall)):
        offsets = [when - last_before(earlier, when) for when in inside(later)]
        windows[name] = (min(offsets), max(offsets))

    return {"delays": delays, "strobe": mapped[chosen] - bench.START, "strobe_edge": firsts[chosen],
            "latency": float(np.max(latencies)), "start_phase": float(np.min(phases)),
            "clk_to_q": clock_to_q["large"],
            "clk_to_q_small": clock_to_q["small"],
            "setup_first": min(s for s, _ in first_stage), "hold_first": min(h for _, h in first_stage),
            "setup_second": min(s for s, _ in second_stage), "hold_second": min(h for _, h in second_stage),
            "setup_logic": min(s for s, _ in logic), "hold_logic": min(h for _, h in logic),
            "details": details, "windows": windows}


# the parameter file

def number(value):
    return f"{value:.9g}"


def parameter_lines(values, drift_source=None):
    lines = []
    for key in KEYS:
        if key == DRIFT_KEYS[0] and drift_source:
            lines.append(f"# drift table copied from {drift_source}")
        value = values[key]
        if isinstance(value, str):
            text = value
        elif key == "drift_codes":
            text = " ".join(str(int(item)) for item in value)
        elif np.ndim(value):
            text = " ".join(number(item) for item in value)
        else:
            text = number(value)
        lines.append(f"{key} = {text}")
    return lines


def write_parameters(path, values, header, drift_source=None):
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasureError("parameters not measured: " + ", ".join(missing))
    path.write_text("\n".join([f"# {line}" for line in header] + parameter_lines(values, drift_source)) + "\n")
    read_parameters(path)


def read_parameters(path):
    """The parameter file as a dict, checked as the model reads it."""
    values = key_values(path)
    missing = [key for key in KEYS if key not in values]
    unknown = [key for key in values if key not in KEYS]
    if missing or unknown:
        raise MeasureError(f"{path}: missing {missing}, unknown {unknown}")
    result = {"corner": " ".join(values["corner"])}
    for key in KEYS[1:]:
        try:
            numbers = [float(item) for item in values[key]]
        except ValueError:
            raise MeasureError(f"{path}: {key} is not numeric") from None
        if not all(np.isfinite(numbers)):
            raise MeasureError(f"{path}: {key} is not finite")
        result[key] = np.array(numbers) if key in LIST_KEYS else numbers
    for key in KEYS[1:]:
        if key not in LIST_KEYS:
            if len(result[key]) != 1:
                raise MeasureError(f"{path}: {key} must have one value")
            result[key] = result[key][0]
    step = result["pulse_step_s"]
    if step > 5e-12 or len(result["pulse_v"]) * step < 12 * result["ui_s"]:
        raise MeasureError(f"{path}: pulse_v is too coarse or shorter than 12 UI")
    if abs(len(result["crosstalk_v"]) * result["crosstalk_step_s"] - 2 * result["ui_s"]) > 1e-15:
        raise MeasureError(f"{path}: crosstalk_v does not span one clock period")
    for key in ("code_delay_s", "code_delay_fall_s"):
        if len(result[key]) != 128:
            raise MeasureError(f"{path}: {key} must hold 128 values")
    if result["tree_strobe_edge"] != int(result["tree_strobe_edge"]):
        raise MeasureError(f"{path}: tree_strobe_edge must be a whole number")
    if result["slicer_resolution_v"] <= 0:
        raise MeasureError(f"{path}: slicer_resolution_v must be positive")
    if not inside_grid(drift_table_from(result, path), result["temp_c"], result["vdd_v"]):
        raise MeasureError(f"{path}: temp_c and vdd_v lie outside the drift table")
    return result


LIST_KEYS = ("pulse_v", "crosstalk_v", "code_delay_s", "code_delay_fall_s") + DRIFT_KEYS


def timing_change(fresh, committed):
    """Largest change of any timing parameter between two read_parameters() results, in seconds,
    with its key. Every time, each element of the code tables and of the drift table, and the
    skip's slip count; the drift tables must share their grid."""
    if fresh["corner"] != committed["corner"]:
        raise MeasureError(f"corners differ: {fresh['corner']} and {committed['corner']}")
    for key in DRIFT_GRID_KEYS:
        if np.shape(fresh[key]) != np.shape(committed[key]) or np.any(fresh[key] != committed[key]):
            raise MeasureError(f"{key} differs, so the drift tables can't be compared")
    changes = {}
    for key in KEYS[1:]:
        if key.endswith("_s"):
            new = np.atleast_1d(fresh[key])
            old = np.atleast_1d(committed[key])
            if new.shape != old.shape:
                raise MeasureError(f"{key} has {new.size} values against {old.size}")
            changes[key] = float(np.max(np.abs(new - old)))
    changes["skip_slip_ui"] = abs(fresh["skip_slip_ui"] - committed["skip_slip_ui"]) * committed["ui_s"]
    key = max(changes, key=changes.get)
    return changes[key], key


def level_change(fresh, committed):
    """Largest change of any level between two read_parameters() results, in volts, with its key:
    the pad levels, each sample of the pulse and crosstalk responses, vref, the slicer's offset and
    its resolution."""
    if fresh["corner"] != committed["corner"]:
        raise MeasureError(f"corners differ: {fresh['corner']} and {committed['corner']}")
    changes = {}
    for key in KEYS[1:]:
        if key.endswith("_v"):
            new = np.atleast_1d(fresh[key])
            old = np.atleast_1d(committed[key])
            if new.shape != old.shape:
                raise MeasureError(f"{key} has {new.size} values against {old.size}")
            changes[key] = float(np.max(np.abs(new - old)))
    key = max(changes, key=changes.get)
    return changes[key], key


# all of it

def corner_temperature():
    import os
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise MeasureError("missing environment: SIGNOFF_TEMP")
    return float(text)


def drift_table_path(bench, corner):
    return bench.ROOT / "tests" / "cases" / f"drift_{corner}.txt"


def measure(env, bench, code_table):
    """Every block measurement at this corner, four ngspice runs at a time, `code_table` (the
    deskew code run) among them. Prints the figures and returns the parameter file and the code table."""
    temp = corner_temperature()
    vdd = env["vdd"]
    table_path = drift_table_path(bench, env["SIGNOFF_CORNER"])
    drift_table = read_drift_table(table_path)
    pool = concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS)
    try:
        table_job = pool.submit(code_table)
        levels = pool.submit(pad_levels, bench, env).result()
        channel_job = pool.submit(channel, bench, env)
        slicer_job = pool.submit(slicers, bench, env, levels)
        capture_job = pool.submit(captures, bench, env)
        response = channel_job.result()

        # the corner's own grid point and one off the grid, as the drift bench runs them
        middle = (levels["pad_c_low"] + levels["pad_c_high"]) / 2
        conditions = {"corner": (temp, vdd), "off_grid": DRIFT_OFF_GRID}
        clock_jobs = {name: pool.submit(clock_run, bench, env, levels, middle, f"clock_{name}", DRIFT_CODES,
                                        run_temp, run_vdd)
                      for name, (run_temp, run_vdd) in conditions.items()}
        skip_job = pool.submit(skip, bench, env)
        resolution_job = pool.submit(resolution, bench, env, levels)
        runs = {name: job.result() for name, job in clock_jobs.items()}
        estimate = {kind: runs["corner"][0][kind] for kind in ("rise", "fall")}
        slicer = slicer_job.result()
        needed = capture_job.result()
        tree = pool.submit(receiver, bench, env, levels, estimate, slicer, needed).result()
        slips = skip_job.result()
        table = table_job.result()
        resolved = resolution_job.result()
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    values = parameters(bench, env, temp, levels, response, slicer, resolved, slips, tree, table, drift_table)
    path = env["dir"] / "params.txt"
    source = table_path.relative_to(bench.ROOT)
    write_parameters(path, values, [
        f"generated by benches/params.py (python3 benches/lane.py blocks) at the {env['SIGNOFF_CORNER']} "
        f"corner, {netlist_sources(env)}",
        "clock delays and the tree strobe are at deskew code 0; the drift table is from the clock pad"], source)
    write_resolution(env["dir"] / "slicer_resolution.txt", resolved)
    report(bench, values, levels, response, slicer, slips, tree, needed, estimate)
    for name, (run_temp, run_vdd) in conditions.items():
        figures, lines = drift_check(bench, table_path, runs[name], run_temp, run_vdd)
        for line in lines:
            bench.say(line)
        for figure, change in figures.items():
            bench.figure(f"{figure}_ps", change * 1e12)
    return path, table


def netlist_sources(env):
    """Which cells the run simulated as extracted layout, from the headers signoff writes."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    extracted = re.findall(r"^\* (\w+), extracted by Magic$", text, re.M)
    if not extracted:
        return "schematic netlists"
    return f"schematic netlists, {' and '.join(extracted)} extracted"


def parameters(bench, env, temp, levels, response, slicer, resolved, slips, tree, table, drift_table):
    ui = bench.UI
    midswing = (levels["pad_d_low"] + levels["pad_d_high"]) / 2
    rise = tree["delays"]["rise"]
    fall = tree["delays"]["fall"]
    return {
        "corner": env["SIGNOFF_CORNER"], "vdd_v": env["vdd"], "vddq_v": env["vddq"], "temp_c": temp,
        "ui_s": ui, "start_s": bench.START,
        "level_zero_v": response["level_zero"], "pulse_step_s": PULSE_STEP, "pulse_start_s": 0.0,
        "pulse_v": response["pulse"], "crosstalk_step_s": CROSSTALK_STEP, "crosstalk_v": response["crosstalk"],
        "midswing_v": midswing, "vref_v": levels["vref_level"], "vref_error_v": levels["vref_level"] - midswing,
        "clock_rise_delay_s": rise, "clock_fall_delay_s": fall,
        "duty_cycle_error_pct": 100 * (fall - rise) / (2 * ui),
        "code_delay_s": table["rising"] - table["rising"][0],
        "code_delay_fall_s": table["falling"] - table["falling"][0],
        "slicer_aperture_s": float(np.mean(list(slicer["aperture"].values()))),
        "slicer_offset_v": float(np.mean(list(slicer["offset"].values()))),
        "slicer_clk_to_q_s": tree["clk_to_q"], "slicer_clk_to_q_small_s": tree["clk_to_q_small"],
        "slicer_resolution_v": resolved["resolution"],
        "tree_strobe_s": tree["strobe"], "tree_strobe_edge": int(tree["strobe_edge"]),
        "skip_latency_s": slips["latency"], "skip_slip_ui": slips["slip"], "tree_latency_s": tree["latency"],
        **drift_table_values(drift_table),
    }


def report(bench, values, levels, response, slicer, slips, tree, needed, estimate):
    figure = bench.figure
    say = bench.say
    say(f"slicer offsets {slicer['offset']['even'] * 1e3:.2f} mV (even) and {slicer['offset']['odd'] * 1e3:.2f} mV "
        f"(odd), apertures {slicer['aperture']['even'] * 1e12:.1f} ps and {slicer['aperture']['odd'] * 1e12:.1f} ps")
    say(f"skip latency {slips['latency_min'] * 1e9:.2f} to {slips['latency_max'] * 1e9:.2f} ns over the toggles")
    say(f"ck at code 0 in the receiver run: rise {values['clock_rise_delay_s'] * 1e12:.1f} ps, "
        f"fall {values['clock_fall_delay_s'] * 1e12:.1f} ps after the source; the clock-path run gives "
        f"{estimate['rise'] * 1e12:.1f} ps and {estimate['fall'] * 1e12:.1f} ps at the corner; data moves single "
        f"edges by up to "
        f"{max(tree['delays']['rise_spread'], tree['delays']['fall_spread']) * 1e12:.1f} ps")
    for (stage, kind), value in sorted(needed.items()):
        say(f"demux12 {stage} needed at the {kind} capture: {value * 1e12:.1f} ps")
    for (node, kind), (setup, hold) in sorted(tree["details"].items()):
        say(f"capture of {node} at the {kind} edge: setup {setup * 1e12:.0f} ps, hold {hold * 1e12:.0f} ps")
    window = {name: f"{low * 1e12:.0f} to {high * 1e12:.0f} ps" for name, (low, high) in tree["windows"].items()}
    say(f"ck2s rises {window['ck2s_rise']} and falls {window['ck2s_fall']} after the rising edge of ck; "
        f"ck4 rises {window['ck4_rise']} and falls {window['ck4_fall']} after the falling edge of ck2s")
    say(f"the even stream changes {window['even']} and the odd stream {window['odd']} after the falling "
        f"edge of ck; ea, eb, oa and ob change {window['ea']}, {window['eb']}, {window['oa']} and "
        f"{window['ob']} after the rising edge of ck2s, and q0 to q7 {window['q']} after the rising edge of ck4")

    figure("clock_rise_delay_ps", values["clock_rise_delay_s"] * 1e12)
    figure("clock_fall_delay_ps", values["clock_fall_delay_s"] * 1e12)
    figure("duty_cycle_error_pct", values["duty_cycle_error_pct"])
    figure("midswing_mv", values["midswing_v"] * 1e3)
    figure("vref_mv", values["vref_v"] * 1e3)
    figure("vref_error_mv", values["vref_error_v"] * 1e3)
    figure("level_zero_mv", values["level_zero_v"] * 1e3)
    figure("pulse_peak_mv", float(np.max(values["pulse_v"])) * 1e3)
    figure("crosstalk_pp_mv", float(np.ptp(values["crosstalk_v"])) * 1e3)
    figure("slicer_offset_mv", values["slicer_offset_v"] * 1e3)
    figure("slicer_aperture_ps", values["slicer_aperture_s"] * 1e12)
    figure("slicer_clk_to_q_ps", values["slicer_clk_to_q_s"] * 1e12)
    figure("slicer_clk_to_q_small_ps", values["slicer_clk_to_q_small_s"] * 1e12)
    figure("slicer_resolution_mv", values["slicer_resolution_v"] * 1e3)
    figure("skip_latency_ns", values["skip_latency_s"] * 1e9)
    figure("skip_slip_ui", values["skip_slip_ui"])
    figure("clock_start_min_phase_ps", tree["start_phase"] * 1e12)
    figure("tree_strobe_ns", values["tree_strobe_s"] * 1e9)
    figure("tree_strobe_edge", values["tree_strobe_edge"])
    figure("tree_latency_ns", values["tree_latency_s"] * 1e9)
    figure("tree_setup_first_ps", tree["setup_first"] * 1e12)
    figure("tree_hold_first_ps", tree["hold_first"] * 1e12)
    figure("tree_setup_second_ps", tree["setup_second"] * 1e12)
    figure("tree_hold_second_ps", tree["hold_second"] * 1e12)
    figure("tree_setup_logic_ps", tree["setup_logic"] * 1e12)
    figure("tree_hold_logic_ps", tree["hold_logic"] * 1e12)
    margin = min(tree["setup_first"], tree["hold_first"], tree["setup_second"], tree["hold_second"])
    figure("tree_margin_ps", margin * 1e12)
    if margin < TREE_MARGIN_MIN:
        say(f"tree margin {margin * 1e12:.0f} ps is under the {TREE_MARGIN_MIN * 1e12:.0f} ps that the "
            "capture budget requires")
