import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jeweleye.measure import prbs7  # noqa: E402

SWITCH = 64e-9  # the delay code steps from 0 to the top code here
STOP = 110e-9
PATTERN_SKIP = 60  # pattern cycles passed over at the code step
SETTLE_CYCLES = 4  # cycles after the code step that no check uses
TOP_CODE = 63
CLOCK_DELAY = 0.413e-9  # midway between clk at ff_cold (0.28 ns) and ss_hot (0.55 ns)
DATA_DELAY = {0: 0.287e-9, TOP_CODE: 0.535e-9}  # clk_d behind clk, midway between ff_cold and ss_hot
ERROR_DELAY = 0.28e-9  # clk_e behind clk, near the middle of ff_cold (0.20 ns) and ss_hot (0.34 ns)
LATE_DELAY = 0.215e-9  # midway between the late clkb at ff_cold (0.16 ns) and ss_hot (0.27 ns)
FIRST_BIT = 2  # clk cycle of the first decision driven
RESET_RELEASE = 5.4e-9
INPUT_EDGE = 50e-12
BIG = 0.2  # about the main cursor at the slicer input
SMALL = (1e-3, 4e-3)  # slow decisions, two sizes so that at least one beats the systematic offset
CM = 1.15  # CTLE output common mode

SWEEP_FIRST = 4  # clk cycle of the first setup trial
SWEEP_TRIALS = 116
SWEEP_CYCLES = 58  # trials a replica flip-flop takes
REPLICAS = (("su", "su"), ("su_twin", "su"))  # flip-flop, its chain
LEAD_FIRST = 370e-12
LEAD_STEP = 5e-12


SAVED = (["v(half)", "v(clk)", "v(clkb)", "v(clk_e)", "v(clkb_e)", "v(clk_d)", "v(clkb_d)", "v(clk250)",
          "v(d_ev)", "v(d_od)", "v(e_ev)", "v(e_od)",
          "v(xdemux.d_od_b)", "v(xdemux.e_od_b)", "v(xdemux.a_n)", "v(xdemux.b_n)", "v(xdemux.a_p)",
          "v(xdemux.clkb_late)", "v(xdemux.ed)", "v(xdemux.ee)", "v(su_ckp)",
          "i(vdd_demux)", "i(vdd_ckbuf)", "i(vdd_ckdelay)", "i(vdd_ckdelay_e)"]
         + [f"v({flop}_{pin})" for flop, _ in REPLICAS for pin in ("d", "q")]
         + [f"v(d{k})" for k in range(8)] + [f"v(err{k})" for k in range(8)])


def slicer_levels(cycles):
    """Differential input for every decision, even and odd alternating, one decision in three slow.

    A slow decision takes the sign opposite to the same slicer's decision before it, so that
    slicer's output must move.
    """
    signs = 2 * prbs7(2 * cycles).astype(float) - 1
    levels = []
    for index, sign in enumerate(signs):
        if index % 3 == 2:
            levels.append(-levels[-2] / abs(levels[-2]) * SMALL[(index // 3) % 2])
        else:
            levels.append(BIG * sign)
    return levels


def code_at(t):
    return 0 if t < SWITCH else TOP_CODE


def pattern_levels(cycles):
    """Levels of the cycles the bench runs, taken from the pattern with PATTERN_SKIP cycles left out at the code step.

    The skip is a whole number of the 12 cycles over which the byte position and the slow
    decisions repeat, so code 63 is timed from pattern cycle 128 on with the same levels, slow
    decisions and byte positions at every run.
    """
    switch = int(round(SWITCH / 1e-9)) - FIRST_BIT
    pattern = slicer_levels(cycles + PATTERN_SKIP)
    levels = []
    for cycle in range(cycles):
        start = 2 * (cycle if cycle < switch else cycle + PATTERN_SKIP)
        levels += pattern[start:start + 2]
    return levels


def input_points(levels, phase, delayed):
    """One slicer's input, each level held for a whole clock period centred on its sampling edge.

    The data slicers sample on clk_d, whose delay behind clk follows the code, and the error
    slicers on clk_e.
    """
    points = [(0.0, 0.0)]
    for cycle, level in enumerate(levels[phase::2]):
        sample = (FIRST_BIT + cycle + phase / 2) * 1e-9 + CLOCK_DELAY
        sample += DATA_DELAY[code_at(sample)] if delayed else ERROR_DELAY
        start = sample - 0.5e-9
        points += [(start - INPUT_EDGE / 2, points[-1][1]), (start + INPUT_EDGE / 2, level)]
    return points + [(STOP + 1e-9, points[-1][1])]


def setup_points(first_trial=0):
    """One replica's data input: one edge a cycle, each 5 ps closer to the next late clkb rise, alternating in sign.

    Even trials rise and odd trials fall, so a replica whose first trial is odd starts high.
    """
    level = first_trial % 2
    points = [(0.0, level)]
    for cycle in range(SWEEP_CYCLES):
        trial = first_trial + cycle
        late_rise = (SWEEP_FIRST + cycle + 0.5) * 1e-9 + CLOCK_DELAY + DATA_DELAY[0] + LATE_DELAY
        edge = late_rise - (LEAD_FIRST - trial * LEAD_STEP)
        points += [(edge - INPUT_EDGE / 2, level), (edge + INPUT_EDGE / 2, 1 - level)]
        level = 1 - level
    return points + [(STOP + 1e-9, level)]


def behavioural_pwl(name, plus, minus, points):
    """A B source that follows the points.

    A pwl V source puts a breakpoint into the run at every corner, and each costs a few short time
    steps. The B source sets none. Its function runs on along the last segment after the last
    point, so every caller ends with a point past the stop time.
    """
    words = [f"{t * 1e9:.4f}n, {value}" for t, value in points]
    lines = [f"{name} {plus} {minus} V=pwl(time,"]
    for start in range(0, len(words), 6):
        lines.append("+ " + ", ".join(words[start:start + 6]) + ("," if start + 6 < len(words) else ""))
    lines.append("+ )")
    return lines


def deck():
    cycles = int(STOP / 1e-9) - FIRST_BIT - 1
    levels = pattern_levels(cycles)
    lines = ["demux capture behind the real slicers, ckbuf, ckdelay at delay codes 0 and 63 and its copy at code 0: "
             "setup to spare, hold, bytes against the slicers' own decisions, clock-to-output delay, duty and power",
             "* Written by benches/demux_gen.py. Edit the generator and rerun it.",
             "",
             "* SUPPLIES AND BIAS",
             "Vdd_demux vdd_demux 0 {vdd}",
             "Vdd_ckbuf vdd_ckbuf 0 {vdd}",
             "Vdd_ckdelay vdd_ckdelay 0 {vdd}",
             "Vdd_ckdelay_e vdd_ckdelay_e 0 {vdd}",
             "Vdd_slicer vdd_slicer 0 {vdd}",
             "Vdd_bias vdd_bias 0 {vdd}",
             "Vdd_load vdd_load 0 {vdd}",
             "Vss vss 0 0",
             "Vhalf half 0 {vdd/2}",
             "Iref vdd_bias iref 100u",
             "Riref vdd_bias iref 10meg",
             "xbias iref vbn vbp vcm vdd_bias vss bias",
             "cw_vbn vbn vss 80f                                      $ 400 um",
             "cw_vcm vcm vss 40f                                      $ 200 um",
             "",
             "* CKBUF FROM THE INTERPOLATOR",
             "* The interpolator's smallest output, 0.4 Vppd at 1.4 V common mode, through its load resistance.",
             "Vpi_p pi_p_src vss dc 1.4 sin(1.4 0.1 1g 0 0 0)",
             "Vpi_n pi_n_src vss dc 1.4 sin(1.4 0.1 1g 0 0 180)",
             "Rpi_p pi_p_src pi_p 500",
             "Rpi_n pi_n_src pi_n 500",
             "cw_pi_p pi_p vss 10f                                    $ 50 um",
             "cw_pi_n pi_n vss 10f                                    $ 50 um",
             "Xckbuf pi_p pi_n clk clkb vdd_ckbuf vss ckbuf",
             "cw_clk clk vss 24f                                      $ 120 um",
             "cw_clkb clkb vss 24f                                    $ 120 um",
             "",
             "* ERROR CLOCK",
             "Xckdelay_e clk clkb clk_e clkb_e vss vss vss vss vss vss vdd_ckdelay_e vss ckdelay",
             "cw_clk_e clk_e vss 10f                                  $ 50 um",
             "cw_clkb_e clkb_e vss 10f                                $ 50 um",
             "",
             "* DATA CLOCK DELAY",
             f"* Code 0 up to {SWITCH * 1e9:.0f} ns, then code {TOP_CODE}, each pin through 1 kohm as in the lane.",
             f"Vdelay delay_src vss pwl(0 0 {SWITCH * 1e9:.1f}n 0 {SWITCH * 1e9 + 0.1:.1f}n {{vdd}})"]
    lines += [f"Rdelay{bit} delay_src delay{bit} 1k" for bit in range(6)]
    lines += ["Xckdelay clk clkb clk_d clkb_d delay0 delay1 delay2 delay3 delay4 delay5 vdd_ckdelay vss ckdelay",
              "cw_clk_d clk_d vss 20f                                  $ 100 um",
              "cw_clkb_d clkb_d vss 20f                                $ 100 um",
              "",
              "* SLICER INPUTS",
              "* The CTLE's output resistance at its output common mode. Each slicer gets its own copy, so",
              "* that a level can hold for a whole clock period around its own edge while clk moves by",
              "* 230 ps over the corners, clk_e by another 140 ps and clk_d by 140 to 430 ps. One",
              "* decision in three is a few mV from the threshold, which is the slowest the slicers ever decide.",
              f"Vcm_in cm_in vss {CM:g}"]
    for kind, delayed in (("data", True), ("err", False)):
        for phase, name in enumerate(("ev", "od")):
            node = f"{kind}_{name}"
            points = input_points(levels, phase, delayed)
            lines += behavioural_pwl(f"Bin_{node}_p", f"src_{node}_p", "cm_in", [(t, f"{v / 2:.5g}") for t, v in points])
            lines += behavioural_pwl(f"Bin_{node}_n", f"src_{node}_n", "cm_in", [(t, f"{-v / 2:.5g}") for t, v in points])
            lines += [f"Rin_{node}_p src_{node}_p in_{node}_p 480",
                      f"Rin_{node}_n src_{node}_n in_{node}_n 480",
                      f"cw_in_{node}_p in_{node}_p vss 24f                        $ 120 um",
                      f"cw_in_{node}_n in_{node}_n vss 24f                        $ 120 um"]
    lines += ["",
              "* SLICERS",
              "* Trim and dlev at code 32, so every slicer's threshold is near zero.",
              "Vcode_hi code_hi_src vss {vdd}",
              "Rcode_hi code_hi_src code_hi 1k",
              "Rcode_lo code_lo vss 1k",
              "xdata_ev in_data_ev_p in_data_ev_n clk_d d_ev dq_ev code_lo code_lo code_lo code_lo code_lo code_hi vbn",
              "+ vdd_slicer vss slicer_data",
              "xdata_od in_data_od_p in_data_od_n clkb_d d_od dq_od code_lo code_lo code_lo code_lo code_lo code_hi vbn",
              "+ vdd_slicer vss slicer_data",
              "xerr_ev in_err_ev_p in_err_ev_n clk_e e_ev eq_ev code_lo code_lo code_lo code_lo code_lo code_hi vbn",
              "+ vdd_slicer vss slicer_err",
              "xerr_od in_err_od_p in_err_od_n clkb_e e_od eq_od code_lo code_lo code_lo code_lo code_lo code_hi vbn",
              "+ vdd_slicer vss slicer_err",
              "cw_d_ev d_ev vss 8f                                     $ 40 um",
              "cw_d_od d_od vss 8f                                     $ 40 um",
              "cw_e_ev e_ev vss 8f                                     $ 40 um",
              "cw_e_od e_od vss 8f                                     $ 40 um",
              "",
              "* RESET",
              f"Vrst rstn_src vss pwl(0 0 {RESET_RELEASE * 1e9 - 0.1:.1f}n 0 {RESET_RELEASE * 1e9:.1f}n {{vdd}})",
              "Rrst rstn_src rstn 1k",
              "",
              "* DEMUX",
              "Xdemux d_ev d_od e_ev e_od clk_d clkb_d rstn d0 d1 d2 d3 d4 d5 d6 d7 err0 err1 err2 err3 err4 err5 err6",
              "+ err7 clk250 vdd_demux vss demux",
              "* Each output sees a d_cosim input bridge (5 fF) and 50 um of wire."]
    for k in range(8):
        lines += [f"Cl_d{k} d{k} vss 15f", f"Cl_err{k} err{k} vss 15f"]
    lines += ["Cl_clk250 clk250 vss 25f                                $ logic input and 100 um of wire",
              "",
              "* SETUP REPLICA",
              "* Two copies of the even capture flip-flop behind one copy of the demux's late clock chain, which",
              "* they load as the demux's own pair does. Their data edges step 5 ps closer to the late clkb each",
              "* cycle at delay code 0, the first copy over the first half of the leads and the second over the",
              "* rest, so one cycle serves two trials. The chain adds one inverter input to clk_d and clkb_d."]
    for index, (flop, chain) in enumerate(REPLICAS):
        points = [(t, "{vdd}" if level else "0") for t, level in setup_points(index * SWEEP_CYCLES)]
        lines += behavioural_pwl(f"B{flop}_d", f"{flop}_src", "vss", points)
        lines += [f"R{flop}_d {flop}_src {flop}_d 1k  $ slicer latch output resistance",
                  f"cw_{flop}_d {flop}_d vss 8f  $ 40 um"]
    for chain in dict.fromkeys(chain for _, chain in REPLICAS):
        lines += [f"X{chain}_late clk_d clkb_d {chain}_ckn {chain}_ckp vdd_load vss demux_late",
                  f"cw_{chain}_ckn {chain}_ckn vss 4f  $ 20 um",
                  f"cw_{chain}_ckp {chain}_ckp vss 4f  $ 20 um"]
    for flop, chain in REPLICAS:
        lines += [f"X{flop} {flop}_d {chain}_ckp {chain}_ckn {flop}_q vdd_load vss demux_dff",
                  f"X{flop}_load {flop}_q {flop}_load vdd_load vss demux_inv",
                  f"X{flop}_load2 {flop}_q {flop}_load2 vdd_load vss demux_inv"]
    lines += ["",
              "* The block benches' reltol of 1e-4 is kept for offsets. A timing bench needs no more than",
              "* ngspice's default, which halves the run.",
              ".options klu reltol=1e-3",
              "",
              ".control",
              "set num_threads=1",
              "save " + " ".join(SAVED),
              f"tran 5p {STOP * 1e9:.0f}n 0 20p",
              "let vh = v(half)[0]"]
    lines += control_lines(cycles)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capture_check(bit, index, node, launch, edge, edge_prev, group, counter, delay_node=None, retimed=None):
    """Setup and hold of one decision at the flip-flop that first takes it, and of its retimed copy.

    index is the decision's place in the decision vector (m for even, m + 1 for odd). The arrival is
    timed at node, which may be the demux's own buffered copy; the slicer's delay is timed at
    delay_node. A retimed copy, where there is one, is timed into the phase flip-flops.
    """
    delay_node = delay_node or node
    lines = f"""    if dec_{bit}[{index}] ne dec_{bit}[{index} - 2]
      meas tran arr when v({node})=$&vh cross=1 td=$&{launch}
      let spare = {edge} - arr - setup
      let spare_{group}_min = spare lt spare_{group}_min ? spare : spare_{group}_min
      let hold = arr - {edge_prev}
      if n ge hold_first
        let hold_{group}_min = hold lt hold_{group}_min ? hold : hold_{group}_min
        let hold_{bit}_min = hold lt hold_{bit}_min ? hold : hold_{bit}_min
      end"""
    if delay_node != node:
        lines += f"""
      meas tran arr when v({delay_node})=$&vh cross=1 td=$&{launch}"""
    lines += f"""
      let delay_max = arr - {launch} gt delay_max ? arr - {launch} : delay_max"""
    if retimed:
        lines += f"""
      meas tran arr when v({retimed})=$&vh cross=1 td=$&{edge}
      let spare = tps - arr - setup
      let spare_rt_min = spare lt spare_rt_min ? spare : spare_rt_min
      let hold = arr - tph_prev
      if n ge hold_first
        let hold_rt_min = hold lt hold_rt_min ? hold : hold_rt_min
        let hold_{bit}_min = hold lt hold_{bit}_min ? hold : hold_{bit}_min
      end"""
    lines += f"""
      let idx = {index} - 2 * first_cycle
      if idx - 3 * floor(idx / 3) eq 2
        let {counter} = {counter} + 1
      end
    end"""
    return lines


def segments():
    """First and last clk cycle checked at each delay code."""
    switch = int(round(SWITCH / 1e-9))
    return [(0, FIRST_BIT, switch - 2, int(RESET_RELEASE / 1e-9) + 3),
            (TOP_CODE, switch + SETTLE_CYCLES, int(STOP / 1e-9) - 6, switch + SETTLE_CYCLES + 1)]


def capture_loop(code, first, last, hold_first):
    """Every decision of one code's cycles, timed at the flip-flop that captures it."""
    name = f"code{code}"
    return f"""
* CAPTURES AT CODE {code}
let seg_first = {first}
let hold_first = {hold_first}
let spare_ev_min = 1
let spare_od_min = 1
let spare_rt_min = 1
let hold_ev_min = 1
let hold_od_min = 1
let hold_rt_min = 1
let hold_d_min = 1
let hold_e_min = 1
let slow_data = 0
let slow_error = 0
let clock_delay_sum = 0
let error_delay_sum = 0
let n = seg_first
while n le {last}
  let tnext = n * 1e-9
  meas tran tck when v(clk)=$&vh rise=1 td=$&tnext
  meas tran tckd when v(clk_d)=$&vh rise=1 td=$&tck
  meas tran tcb when v(clkb)=$&vh rise=1 td=$&tck
  meas tran tcbd when v(clkb_d)=$&vh rise=1 td=$&tckd
  meas tran tcke when v(clk_e)=$&vh rise=1 td=$&tck
  meas tran tcbe when v(clkb_e)=$&vh rise=1 td=$&tcb
  meas tran tcl when v(xdemux.clkb_late)=$&vh rise=1 td=$&tckd
  let clock_delay_sum = clock_delay_sum + tckd - tck
  let error_delay_sum = error_delay_sum + tcke - tck
  let tq = tckd + 0.9e-9
  meas tran vde find v(d_ev) at=$&tq
  let tq = tcke + 0.9e-9
  meas tran vee find v(e_ev) at=$&tq
  let tq = tcbd + 0.9e-9
  meas tran vdo find v(d_od) at=$&tq
  let tq = tcbe + 0.9e-9
  meas tran veo find v(e_od) at=$&tq
  let m = 2 * n
  let dec_d[m] = vde gt vh
  let dec_e[m] = vee gt vh
  let dec_d[m + 1] = vdo gt vh
  let dec_e[m + 1] = veo gt vh
  meas tran tck_next when v(clk_d)=$&vh rise=1 td=$&tcbd
  meas tran ta0 when v(xdemux.a_n)=$&vh rise=1 td=$&tck_next
  meas tran ta1 when v(xdemux.b_n)=$&vh rise=1 td=$&tck_next
  meas tran ta2 when v(xdemux.a_p)=$&vh rise=1 td=$&tck_next
  meas tran ta3 when v(clk250)=$&vh rise=1 td=$&tck_next
  meas tran tf0 when v(xdemux.a_n)=$&vh fall=1 td=$&tck_next
  meas tran tf3 when v(clk250)=$&vh fall=1 td=$&tck_next
  let tph = ta0
  let tph = ta1 lt tph ? ta1 : tph
  let tph = ta2 lt tph ? ta2 : tph
  let tph = ta3 lt tph ? ta3 : tph
  let tps = tf0 lt tph ? tf0 : tph
  let tps = tf3 lt tps ? tf3 : tps
  if n gt seg_first
{capture_check("d", "m", "d_ev", "tckd", "tcl", "tcl_prev", "ev", "slow_data", retimed="xdemux.ed")}
{capture_check("e", "m", "e_ev", "tcke", "tcl", "tcl_prev", "ev", "slow_error", retimed="xdemux.ee")}
{capture_check("d", "m + 1", "xdemux.d_od_b", "tcbd", "tps", "tph_prev", "od", "slow_data", delay_node="d_od")}
{capture_check("e", "m + 1", "xdemux.e_od_b", "tcbe", "tps", "tph_prev", "od", "slow_error", delay_node="e_od")}
  end
  let tcl_prev = tcl
  let tph_prev = tph
  let n = n + 1
end
let clk_d_delay_{name}_ps = clock_delay_sum / ({last} - seg_first + 1) * 1e12
let clk_e_delay_{name}_ps = error_delay_sum / ({last} - seg_first + 1) * 1e12
let clk_d_behind_clk_e_{name}_ps = clk_d_delay_{name}_ps - clk_e_delay_{name}_ps
let setup_spare_even_{name}_ps = spare_ev_min * 1e12
let setup_spare_odd_{name}_ps = spare_od_min * 1e12
let setup_spare_retimed_{name}_ps = spare_rt_min * 1e12
let spare = spare_ev_min lt spare_od_min ? spare_ev_min : spare_od_min
let spare = spare_rt_min lt spare ? spare_rt_min : spare
let setup_spare_{name}_ps = spare * 1e12
let hold_margin_even_{name}_ps = hold_ev_min * 1e12
let hold_margin_odd_{name}_ps = hold_od_min * 1e12
let hold_margin_retimed_{name}_ps = hold_rt_min * 1e12
let hold = hold_ev_min lt hold_od_min ? hold_ev_min : hold_od_min
let hold = hold_rt_min lt hold ? hold_rt_min : hold
let least_hold_{name}_ps = hold * 1e12
let least_hold_data_{name}_ps = hold_d_min * 1e12
let least_hold_error_{name}_ps = hold_e_min * 1e12
set spare_{name} = "$&setup_spare_{name}_ps"
set hold_{name} = "$&least_hold_{name}_ps"
echo "slow_data_toggles_{name} = $&slow_data"
echo "slow_error_toggles_{name} = $&slow_error"
print clk_d_delay_{name}_ps clk_e_delay_{name}_ps clk_d_behind_clk_e_{name}_ps
if setup gt -0.5
  print setup_spare_even_{name}_ps setup_spare_odd_{name}_ps setup_spare_retimed_{name}_ps setup_spare_{name}_ps
  print hold_margin_even_{name}_ps hold_margin_odd_{name}_ps hold_margin_retimed_{name}_ps least_hold_{name}_ps
  print least_hold_data_{name}_ps least_hold_error_{name}_ps
end""".strip("\n").splitlines()


def replica_branch(command, indent=""):
    """The command on the replica flip-flop that runs the trial."""
    lines = []
    for index, (flop, chain) in enumerate(REPLICAS):
        lines += [f"{indent}  if trial ge {index * SWEEP_CYCLES} and trial lt {(index + 1) * SWEEP_CYCLES}",
                  f"{indent}    " + command.format(flop=flop, chain=chain),
                  f"{indent}  end"]
    return "\n".join(lines)


def control_lines(cycles):
    (_, first_a, last_a, _), (_, first_b, last_b, _) = segments()
    head = f"""
* Every variable is made before it is used in a loop. The last cycles are left out so that every
* clock edge measured after them still lies inside the run.
let first_cycle = {FIRST_BIT}
let dec_d = vector({2 * cycles + 2 * FIRST_BIT + 4})
let dec_e = vector({2 * cycles + 2 * FIRST_BIT + 4})
let tck = 0
let tckd = 0
let tcb = 0
let tcbd = 0
let tcke = 0
let tcbe = 0
let tcl = 0
let tcl_prev = 0
let tck_next = 0
let tph = 0
let tph_prev = 0
let tps = 0
let tnext = 0
let arrive = 0
let spare = 0
let hold = 0
let delay_max = 0
let idx = 0
let clock_delay = 0
let clock_delay_sum = 0
let error_delay_sum = 0
let hold_d_min = 0
let hold_e_min = 0
let n = 0
let m = 0
let lead = 0
let q_new = 0
let d_new = 0
let tq = 0
let tcq_ref_r = 0
let tcq_ref_f = 0
let tcq_ref = 0
let parity = 0
let trial = 0
let setup = -1
let lead_pass_1 = 1
let lead_pass_2 = 1
let failed = 0

* FLIP-FLOP SETUP TIME
* The setup time is how far the data led the clock in the last trial that captured, of the same edge as the first trial
* that did not, where a capture must land within 10 % of the clock-to-output delay of the first
* trial of that edge. Taking the same-edge trial keeps the figure within one 10 ps step above the
* true value, on the safe side. Every replica is judged against the first replica's first two
* trials. The sweep runs at delay code 0, and the same setup time serves both codes, because the
* driver stage that shapes the clk_d edge is the same at every code.
let trial = 0
while trial lt {SWEEP_TRIALS}
  let m = trial - {SWEEP_CYCLES} * floor(trial / {SWEEP_CYCLES}) + 1
{replica_branch("meas tran tdx when v({flop}_d)=$&vh cross=$&m")}
  let tnext = tdx - 0.1e-9
{replica_branch("meas tran tcb when v({chain}_ckp)=$&vh rise=1 td=$&tnext")}
  let lead = tcb - tdx
  let tq = tcb + 0.45e-9
{replica_branch("meas tran qv find v({flop}_q) at=$&tq")}
  let parity = trial - 2 * floor(trial / 2)
  let q_new = qv gt vh
  let d_new = 1 - parity
  let tcq = 1
  if q_new eq d_new
{replica_branch("meas tran tqx when v({flop}_q)=$&vh cross=1 td=$&tcb", "  ")}
    let tcq = tqx - tcb
  end
  if trial eq 0
    let tcq_ref_r = tcq
  end
  if trial eq 1
    let tcq_ref_f = tcq
  end
  let tcq_ref = parity eq 0 ? tcq_ref_r : tcq_ref_f
  if failed eq 0
    if tcq gt 1.1 * tcq_ref
      let failed = 1
      let setup = lead_pass_2
    end
  end
  let lead_pass_2 = lead_pass_1
  let lead_pass_1 = lead
  let trial = trial + 1
end
if failed eq 0
  echo "the setup sweep found no failing trial"
end
if setup lt -0.5
  echo "the setup sweep failed on its first trials"
end
let flop_setup_ps = setup * 1e12
print flop_setup_ps

* DECISIONS AND ARRIVALS
* Every decision is read 0.9 ns after its own clock edge, clk_e for the error slicers and clk_d for
* the data slicers. Where it differs from the one before, the slicer output is timed at vdd/2
* (the odd bits at the demux's own buffered copy) against the edge that captures it: the late
* clkb for the even bits, and for the odd bits and the retimed even bits the first phase clock
* after the next clk_d edge. A flip-flop on a_p or b_n passes a falling bit only through its
* master's nfet, which a_n or clk250 turns off one loaded inverter before its own clock rises, so
* setup into the phase flip-flops is taken to the earlier of the two edges. Hold is the time from
* the rising edge that captured the previous bit to the change, before the flip-flop's own hold
* time. It is taken from hold_first on, because the phase clocks stand still until the counter
* leaves reset. The error bits leave on clk_e, which stays at code 0 while the demux's clocks
* follow the code, so at the top code they arrive early by the whole range.
let tnext = {FIRST_BIT} * 1e-9
meas tran tck when v(clk)=$&vh rise=1 td=$&tnext
let clock_delay = tck - tnext
let clock_delay_ps = clock_delay * 1e12
print clock_delay_ps
""".strip("\n").splitlines()
    loops = []
    for segment in segments():
        loops += capture_loop(*segment)
    tail = f"""
let slicer_delay_max_ps = delay_max * 1e12
if setup gt -0.5
  let spare_a = $spare_code0
  let spare_b = $spare_code{TOP_CODE}
  let hold_a = $hold_code0
  let hold_b = $hold_code{TOP_CODE}
  let setup_spare_ps = spare_a lt spare_b ? spare_a : spare_b
  let least_hold_ps = hold_a lt hold_b ? hold_a : hold_b
  print setup_spare_ps least_hold_ps slicer_delay_max_ps
end

* BYTES AGAINST THE SLICERS
* A byte launched by the clk250 edge about 280 ps after clk_d edge k holds the even and odd
* decisions of edges k-4 to k-1, earliest in bit 0. Bytes with a bit near the code step are left out.
* Clock-to-output is timed only against the byte just before, because an output that changed in a
* byte left out has no edge after the next clk250 edge.
let checked = 0
let kept_run = 0
let errors = 0
let last_d = vector(8)
let tco_min = 1
let tco_max = 0
let tl = 0
let k = 0
let base = 0
let ts = 0
let got = 0
let i = 0
let keep = 0
let j = 2
while j le {int(STOP / 4e-9) - 1}
  meas tran tl when v(clk250)=$&vh rise=$&j
  let k = floor((tl - clock_delay - 0.1e-9) / 1e-9)
  let base = 2 * (k - 4)
  let keep = 0
  if k - 4 ge {first_a + 1} and k - 1 le {last_a}
    let keep = 1
  end
  if k - 4 ge {first_b + 1} and k - 1 le {last_b}
    let keep = 1
  end
  if keep gt 0
    let ts = tl + 2e-9
    let i = 0
    while i lt 8
      meas tran vd find v(d$&i) at=$&ts
      meas tran ve find v(err$&i) at=$&ts
      let got = vd gt vh
      if got ne dec_d[base + i]
        let errors = errors + 1
      end
      if kept_run gt 0 and got ne last_d[i]
        meas tran tc when v(d$&i)=$&vh cross=1 td=$&tl
        let tco_min = tco_min gt tc - tl ? tc - tl : tco_min
        let tco_max = tco_max lt tc - tl ? tc - tl : tco_max
      end
      let last_d[i] = got
      let got = ve gt vh
      if got ne dec_e[base + i]
        let errors = errors + 1
      end
      let i = i + 1
    end
    let checked = checked + 1
    let kept_run = kept_run + 1
  else
    let kept_run = 0
  end
  let j = j + 1
end
let demux_tco_min_ns = tco_min * 1e9
let demux_tco_max_ns = tco_max * 1e9
meas tran idemux avg i(Vdd_demux) from=20n to={SWITCH * 1e9:.0f}n
let demux_power_mw = -idemux * vh * 2 * 1e3
print demux_tco_min_ns demux_tco_max_ns
echo "demux_bytes_checked = $&checked"
echo "demux_byte_errors = $&errors"
echo "demux_power_mw = $&demux_power_mw"

* CKBUF DUTY, SKEW AND POWER
meas tran ck_r1 when v(clk)=$&vh rise=30
meas tran ck_f1 when v(clk)=$&vh fall=30
meas tran ck_r2 when v(clk)=$&vh rise=31
meas tran ckb_f when v(clkb)=$&vh fall=1 td=$&ck_r1
meas tran icbuf avg i(Vdd_ckbuf) from=30n to={SWITCH * 1e9:.0f}n
let fall_after = ck_f1 gt ck_r1 ? ck_f1 - ck_r1 : ck_f1 - ck_r1 + (ck_r2 - ck_r1)
let ckbuf_duty_pct = 100 * fall_after / (ck_r2 - ck_r1)
let skew = ckb_f - ck_r1
let ckbuf_skew_ps = skew gt 0.5e-9 ? (skew - (ck_r2 - ck_r1)) * 1e12 : skew * 1e12
let ckbuf_power_mw = -icbuf * vh * 2 * 1e3
print ckbuf_duty_pct ckbuf_skew_ps ckbuf_power_mw

* CKDELAY DUTY AND POWER AT EACH CODE
meas tran ckd_r1 when v(clk_d)=$&vh rise=1 td=30n
meas tran ckd_f1 when v(clk_d)=$&vh fall=1 td=$&ckd_r1
meas tran ckd_r2 when v(clk_d)=$&vh rise=1 td=$&ckd_f1
meas tran ickd avg i(Vdd_ckdelay) from=30n to={SWITCH * 1e9:.0f}n
let ckdelay_duty_code0_pct = 100 * (ckd_f1 - ckd_r1) / (ckd_r2 - ckd_r1)
let ckdelay_power_code0_mw = -ickd * vh * 2 * 1e3
meas tran ckd_r1 when v(clk_d)=$&vh rise=1 td={STOP * 1e9 - 10:.0f}n
meas tran ckd_f1 when v(clk_d)=$&vh fall=1 td=$&ckd_r1
meas tran ckd_r2 when v(clk_d)=$&vh rise=1 td=$&ckd_f1
meas tran ickd avg i(Vdd_ckdelay) from={SWITCH * 1e9 + SETTLE_CYCLES:.0f}n to={STOP * 1e9:.0f}n
let ckdelay_duty_code{TOP_CODE}_pct = 100 * (ckd_f1 - ckd_r1) / (ckd_r2 - ckd_r1)
let ckdelay_power_code{TOP_CODE}_mw = -ickd * vh * 2 * 1e3
print ckdelay_duty_code0_pct ckdelay_duty_code{TOP_CODE}_pct ckdelay_power_code0_mw ckdelay_power_code{TOP_CODE}_mw

* ERROR CLOCK COPY DUTY AND POWER
meas tran cke_r1 when v(clk_e)=$&vh rise=1 td=100n
meas tran cke_f1 when v(clk_e)=$&vh fall=1 td=$&cke_r1
meas tran cke_r2 when v(clk_e)=$&vh rise=1 td=$&cke_f1
meas tran icke avg i(Vdd_ckdelay_e) from=30n to={STOP * 1e9:.0f}n
let ckdelay_copy_duty_pct = 100 * (cke_f1 - cke_r1) / (cke_r2 - cke_r1)
let ckdelay_copy_power_mw = -icke * vh * 2 * 1e3
print ckdelay_copy_duty_pct ckdelay_copy_power_mw""".strip("\n").splitlines()
    return head + loops + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/demux_gen.py")
    parser.add_argument("output", nargs="?", default=str(Path(__file__).with_name("demux.sp")))
    args = parser.parse_args(argv)
    Path(args.output).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
