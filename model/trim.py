"""Offset left after calibration, over mismatch draws.

The calibration logic makes two truncating binary searches of the 7-bit trim code, the second
with the comparator's inputs swapped and its sense inverted, and loads their rounded mean.
Each strobe sees

    v(code) = V0 + T(code) + e_settle,

where V0 is the channel's offset at code 64, T the trim transfer at out - com and e_settle
what the earlier trim steps still leave at the strobe. Search A clears the trial bit when
v + vos + w > 0 and search B when v - vos - w >= 0, with vos the comparator's offset and w
its noise, drawn anew at every strobe. The residual is V0 + T(loaded code).

Block runs at the corner give T (DAC currents at all codes times the op-amp's current to
output curve), the settling at a strobe, the comparator's offset and noise, and the sigmas
of V0 and vos from runs with the kit's mismatch on.
"""
import numpy as np
from scipy.interpolate import CubicSpline

from model.sim import BlockRunError, data, run

# CALIBRATION LOGIC
BITS = 7
CODES = 1 << BITS
MID_CODE = 64
SETTLE_CYCLES = 6
CLOCK_HZ = 50e3

# DRAWS
DRAWS = 20000
DRAW_SEED = 20260
MISMATCH_RUNS = 16
DAC_COPIES = 32
DAC_COPIES_SEED = 1000
LIMIT_MV = 1.0

# TRIM STEP RUN
STEP_AT = 10e-6
WINDOW = 10e-6
STEP_CODES = (MID_CODE, MID_CODE + 32)
GAIN_POINTS = 17
CHANNEL = ["circuits/opamp_ab.spice", "circuits/lpf3.spice", "circuits/common_out.spice"]
AMPLIFIER = ["circuits/opamp_ab.spice"]


# SCHEDULE

def cycle_s():
    return 1 / CLOCK_HZ


def settle_s():
    """From a trim change to the strobe: the strobe rises on the falling edge of the last cycle."""
    return (SETTLE_CYCLES - 0.5) * cycle_s()


def reload_settle_s():
    """From loading code 64 between the searches to the first strobe of search B."""
    return (2 * SETTLE_CYCLES - 0.5) * cycle_s()


def strobe_schedule():
    """Strobe times and the time of the trim change before each, for searches A and B."""
    period = SETTLE_CYCLES * cycle_s()
    strobes_a = np.arange(BITS) * period
    changes_a = strobes_a - settle_s()
    changes_a[0] = -np.inf
    reload = strobes_a[-1] + 0.5 * cycle_s()
    strobes_b = reload + reload_settle_s() + np.arange(BITS) * period
    changes_b = strobes_b - settle_s()
    changes_b[0] = reload
    return (strobes_a, changes_a), (strobes_b, changes_b)


# SEARCH AND MEAN

def truncating_search(clear):
    """The logic's search: from code 64, set each trial bit, strobe, keep or clear it.

    clear(code, position) gives, for each draw, whether the comparator clears the trial bit
    at that code. Bit 6 is already set at code 64. The code never leaves 0 to 127.
    """
    code = MID_CODE
    for position in range(BITS - 1, -1, -1):
        mask = 1 << position
        kept = np.where(clear(code, position), code & ~mask, code)
        code = kept | (mask >> 1) if position else kept
    return code


def rounded_mean(code_a, code_b):
    """(A + B + 1) >> 1, in eight bits as the logic adds them."""
    return (np.asarray(code_a) + np.asarray(code_b) + 1) >> 1


# TRANSFER

def bit(code, position):
    return (np.asarray(code) >> position) & 1


def inl_dnl(levels):
    """INL and DNL in steps, against the line through the end codes, and that step."""
    levels = np.asarray(levels, dtype=float)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not step > 0:
        raise ValueError(f"trim transfer does not rise with code (step {step:.4g})")
    line = levels[0] + step * np.arange(len(levels))
    return (levels - line) / step, np.diff(levels) / step - 1, step


def worst(values):
    """Largest magnitude among the values."""
    return float(np.max(np.abs(values)))


def transfer(gain_currents, gain_levels, dac_difference, noise_gain):
    """Trim transfer at out - com relative to code 64, from the DAC's difference current.

    The op-amp's input-referred level against injected difference current, a smooth curve
    sampled at a few currents, is interpolated at the DAC's currents and scaled by the
    channel's noise gain.
    """
    if np.any(np.diff(gain_currents) <= 0):
        raise ValueError("injected currents of the gain run do not rise")
    if np.min(dac_difference) < gain_currents[0] or np.max(dac_difference) > gain_currents[-1]:
        raise ValueError("DAC currents lie outside the gain run's sweep")
    level = CubicSpline(gain_currents, gain_levels)(dac_difference)
    return noise_gain * (level - level[..., MID_CODE:MID_CODE + 1])


# STROBES

def settling(delays, fractions):
    """Fraction of a trim step still left at each delay; none from half a cycle after the last."""
    after = [*delays, delays[-1] + 0.5 * cycle_s()]
    left_at = [*fractions, 0.0]

    def left(delay):
        return np.interp(delay, after, left_at, left=fractions[0], right=0.0)
    return left


def calibrate(levels, cmp_offset, noise_mv, left, rng):
    """Loaded code for each draw (a row of settled levels at every code), and the largest
    settling error that a strobe saw.

    Each strobe sees the settled level at its code plus what every earlier trim step still
    leaves, the comparator's offset and a fresh noise sample.
    """
    draws = len(levels)
    rows = np.arange(draws)
    steps = []
    state = {"code": np.full(draws, MID_CODE), "error": 0.0}

    def search(strobes, changes, sense):
        def clear(code, position):
            n = BITS - 1 - position
            code = np.broadcast_to(code, (draws,))
            steps.append((changes[n], levels[rows, code] - levels[rows, state["code"]]))
            state["code"] = code
            error = sum(step * left(strobes[n] - at) for at, step in steps)
            state["error"] = max(state["error"], worst(error))
            seen = levels[rows, code] + error + sense * (cmp_offset + noise_mv * rng.standard_normal(draws))
            return seen > 0 if sense > 0 else seen >= 0
        return truncating_search(clear)

    (strobes_a, changes_a), (strobes_b, changes_b) = strobe_schedule()
    code_a = search(strobes_a, changes_a, +1)
    code_b = search(strobes_b, changes_b, -1)
    return rounded_mean(code_a, code_b), state["error"]


# BLOCK RUNS

def table(path, columns, rows=None):
    """A wrdata table: its value columns, checked for shape and finite values."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BlockRunError(f"{path}: unreadable table ({err})") from err
    if raw.shape[1] != 2 * columns or (rows is not None and raw.shape[0] != rows):
        raise BlockRunError(f"{path}: {raw.shape[0]} rows of {raw.shape[1]} columns, "
                            f"expected {rows or 'any'} of {2 * columns}")
    if not np.all(np.isfinite(raw)):
        raise BlockRunError(f"{path}: values that are not finite")
    return raw[:, 0], raw[:, 1::2]


def supplies():
    return """
* SUPPLIES
vsupply vsup 0 {vdd}
rvdd vsup vdd 0.1
rvddo vsup vddo 0.1
rvss vss 0 0.1
rvsso vsso 0 0.1
"""


def code_sources(code, prefix="t"):
    return "\n".join(f"v{prefix}{k} {prefix}{k} 0 {{{bit(code, k) * 1}*vdd}}" for k in range(BITS)) + "\n"


def swept_code_sources(prefix="t"):
    """Bits at the DAC's level that follow the swept source vcode."""
    lines = ["vcode code 0 0"]
    for k in range(BITS):
        lines.append(f"b{prefix}{k} {prefix}{k} 0 v={{vdd}}*(floor((v(code)+0.5)/{2 ** k})"
                     f" - 2*floor((v(code)+0.5)/{2 ** (k + 1)}))")
    return "\n".join(lines) + "\n"


def farthest(high, low):
    """Of the largest and smallest deviation, the one of larger magnitude, with its sign."""
    return high if abs(high) >= abs(low) else low


def step_run():
    """Channel with its bias, DAC and common output: code 64, then 96, through two strobes.

    The ring left at a strobe is taken as the largest deviation from the settled level in
    the window before it, since the ring's phase at the strobe moves with process.
    """
    start_code, stepped_code = STEP_CODES
    lines = [supplies(), "* TRIM CODE 64, THEN 96\n"]
    for k in range(BITS):
        a, b = bit(start_code, k), bit(stepped_code, k)
        if a == b:
            lines.append(f"vt{k} t{k} 0 {{{a}*vdd}}\n")
        else:
            lines.append(f"vt{k} t{k} 0 pwl(0 {{{a}*vdd}} {STEP_AT:.6g} {{{a}*vdd}} "
                         f"{STEP_AT + 10e-9:.8g} {{{b}*vdd}})\n")
    strobe_1 = STEP_AT + settle_s()
    strobe_2 = strobe_1 + SETTLE_CYCLES * cycle_s()
    end = STEP_AT + 360e-6
    lines.append(f"""
* BIAS, ITS OUTPUT CURRENTS READ
xbias vdd vss ibias_ch_out ibias_com ibias_dac_out bias_gm
vread_ch ibias_ch ibias_ch_out 0
vread_dac ibias_dac ibias_dac_out 0

* CHANNEL, COMMON OUTPUT AND DAC
xdac vdd vss t0 t1 t2 t3 t4 t5 t6 ibias_dac trima trimb trim_dac
rsource com inp 100
xchannel vdd vss vddo vsso inp out com ibias_ch trima trimb lpf3
xcommon vdd vss vddo vsso vcm com ibias_com common_out
rload out com 32
cload out com 200p
cwout out vss 200f
cwcom com vss 200f
cwtrima trima vss 30f
cwtrimb trimb vss 30f

.options klu method=gear reltol=1e-5
.control
save out com trima trimb vdd i(vread_ch) i(vread_dac)
tran 0.5u {end:.6g} 0 1u
let difference = v(out) - v(com)
meas tran before find difference at={STEP_AT - 1e-6:.6g}
meas tran settled find difference at={end:.6g}
let from_settled = difference - settled
meas tran first_high max from_settled from={strobe_1 - WINDOW:.6g} to={strobe_1:.6g}
meas tran first_low min from_settled from={strobe_1 - WINDOW:.6g} to={strobe_1:.6g}
meas tran second_high max from_settled from={strobe_2 - WINDOW:.6g} to={strobe_2:.6g}
meas tran second_low min from_settled from={strobe_2 - WINDOW:.6g} to={strobe_2:.6g}
meas tran current_ch find i(vread_ch) at={STEP_AT - 1e-6:.6g}
meas tran current_dac find i(vread_dac) at={STEP_AT - 1e-6:.6g}
meas tran level_a find v(trima) at={STEP_AT - 1e-6:.6g}
meas tran level_b find v(trimb) at={STEP_AT - 1e-6:.6g}
meas tran supply find v(vdd) at={STEP_AT - 1e-6:.6g}
let offset_mv = before * 1e3
let settled_mv = settled * 1e3
let first_high_mv = first_high * 1e3
let first_low_mv = first_low * 1e3
let second_high_mv = second_high * 1e3
let second_low_mv = second_low * 1e3
let ibias_ch_ua = current_ch * 1e6
let ibias_dac_ua = current_dac * 1e6
let trima_drop = supply - level_a
let trimb_drop = supply - level_b
echo "offset_mv = $&offset_mv"
echo "settled_mv = $&settled_mv"
echo "first_high_mv = $&first_high_mv"
echo "first_low_mv = $&first_low_mv"
echo "second_high_mv = $&second_high_mv"
echo "second_low_mv = $&second_low_mv"
echo "ibias_ch_ua = $&ibias_ch_ua"
echo "ibias_dac_ua = $&ibias_dac_ua"
echo "trima_drop = $&trima_drop"
echo "trimb_drop = $&trimb_drop"
.endc
""")
    needs = ["offset_mv", "settled_mv", "first_high_mv", "first_low_mv", "second_high_mv",
             "second_low_mv", "ibias_ch_ua", "ibias_dac_ua", "trima_drop", "trimb_drop"]
    figures = run("trim_step", "".join(lines), needs, CHANNEL)
    stepped = figures["settled_mv"] - figures["offset_mv"]
    left = [farthest(figures[f"{strobe}_high_mv"], figures[f"{strobe}_low_mv"]) / stepped
            for strobe in ("first", "second")]
    return figures, [settle_s(), settle_s() + SETTLE_CYCLES * cycle_s()], left


def dac_holder(n, step):
    """DAC n with its outputs held where the channel holds them, its currents read."""
    return f"""iref{n} ibias{n} 0 {step['ibias_dac_ua']:.9g}u
xdac{n} vdd 0 t0 t1 t2 t3 t4 t5 t6 ibias{n} trima{n} trimb{n} trim_dac
va{n} vdd trima{n} {step['trima_drop']:.9g}
vb{n} vdd trimb{n} {step['trimb_drop']:.9g}
"""


def dac_run(name, copies, step, seed=None):
    """DAC currents at all codes in uA, one row for each copy: trimb less trima, and their mean."""
    body = ["vsupply vdd 0 {vdd}\n", swept_code_sources()]
    body += [dac_holder(n, step) for n in range(copies)]
    reads = " ".join(f"i(vb{n}) i(va{n})" for n in range(copies))
    body.append(f"""
.options klu
.control
dc vcode 0 {CODES - 1} 1
wrdata {data(name + '.txt')} {reads}
.endc
""")
    run(name, "".join(body), [], seed=seed)
    codes, currents = table(data(name + ".txt"), 2 * copies, CODES)
    if not np.array_equal(codes, np.arange(CODES)):
        raise BlockRunError(f"{name}: the sweep did not step through the codes")
    into_b, into_a = currents[:, 0::2].T * 1e6, currents[:, 1::2].T * 1e6
    return into_b - into_a, (into_b + into_a) / 2


def gain_run(step, common_ua, span_ua):
    """Op-amp as a follower of mid, with a difference current drawn from trima and trimb.

    The follower's output less mid, in mV, is the input-referred level that a trim current
    gives; the channel's noise gain takes it to out - com.
    """
    step_ua = 2 * span_ua / (GAIN_POINTS - 1)
    body = supplies() + f"""
* OP-AMP AS A FOLLOWER
vmid mid 0 {{vdd/2}}
iop ibias_op vss {step['ibias_ch_ua']:.9g}u
xamp vdd vss vddo vsso mid out out ibias_op trima trimb opamp_ab
rload out mid 32
cload out mid 200p

* TRIM CURRENTS, THEIR DIFFERENCE STEPPED BY vpoint
vpoint point 0 0
bsink_a trima vss i={common_ua:.9g}u - ({-span_ua:.9g} + v(point)*{step_ua:.9g})*0.5u
bsink_b trimb vss i={common_ua:.9g}u + ({-span_ua:.9g} + v(point)*{step_ua:.9g})*0.5u

.options klu
.control
dc vpoint 0 {GAIN_POINTS - 1} 1
wrdata {data('trim_gain.txt')} v(out)-v(mid)
.endc
"""
    run("trim_gain", body, [], AMPLIFIER)
    points, levels = table(data("trim_gain.txt"), 1, GAIN_POINTS)
    if not np.array_equal(points, np.arange(GAIN_POINTS)):
        raise BlockRunError("trim_gain: the sweep did not step through its points")
    return -span_ua + points * step_ua, levels[:, 0] * 1e3


def comparator():
    """cmp_sa at the start of a decision: tail on, switches open, gates on sources about mid.

    Zero-volt sources hold the pair's drains and the latch's outputs at their reset level,
    vss, and read the pair's currents. Held so, the latch draws nothing from the drains,
    where at DC it could settle either way.
    """
    return """
* COMPARATOR AT THE START OF A DECISION
vvdl vdl 0 {vlogic}
vcmp_supply vdd_cmp 0 {vdd}
vclk clk 0 {vdd}
ven en 0 {vdd}
vswap swap 0 0
vcmp_mid cmp_mid 0 {vdd/2}
vin xcmp.inp cmp_mid dc 0 ac 1
vinn xcmp.inn cmp_mid dc 0
vcmp_out cmp_out 0 {vdd/2}
vcmp_com cmp_com 0 {vdd/2}
vdp xcmp.dp 0 0
vdn xcmp.dn 0 0
voutn xcmp.outn 0 0
voutp xcmp.outp 0 0
xcmp vdd_cmp vdl 0 cmp_out cmp_com clk swap en q cmp_sa
cq q 0 10f
"""


def comparator_run():
    """The comparator's offset, the pair's slope, and its input noise over one decision.

    As in the design bench for comparator noise: a second comparator released from reset
    gives the integration time T, and .noise is integrated from 100 Hz to 1/(2T).
    """
    body = comparator() + """
hdp sense middle vdp 1
hdn middle 0 vdn -1

* INTEGRATION TIME
vclk_step clk_step 0 pulse(0 {vdd} 100n 1n 1n 1u 2u)
vout_step out_step 0 {vdd/2 + 0.5m}
vcom_step com_step 0 {vdd/2 - 0.5m}
xstep vdd_cmp vdl 0 out_step com_step clk_step swap en q_step cmp_sa
cq_step q_step 0 10f
.ic v(xstep.state)=0 v(xstep.stateb)={vdd}

* KLU breaks .noise, so this deck uses the sparse solver.
.options sparse
.control
dc vin -2m 2m 1m
let difference = i(vdp) - i(vdn)
let pair_difference_na = difference[2] * 1e9
let pair_slope_na_per_mv = (difference[4] - difference[0]) * 1e9 / 4
echo "pair_difference_na = $&pair_difference_na"
echo "pair_slope_na_per_mv = $&pair_slope_na_per_mv"
tran 0.1n 300n
meas tran supply_level find v(vdd_cmp) at=50n
let clk_level = supply_level / 2
let drains = (v(xstep.dp) + v(xstep.dn)) / 2
meas tran tail_at when v(xstep.tail_gate)=$&clk_level fall=1
meas tran latch_at when drains=1 rise=1
let integration_ns = (latch_at - tail_at) * 1e9
echo "integration_ns = $&integration_ns"
let band_top = 1 / (2 * (latch_at - tail_at))
noise v(sense) vin dec 50 100 $&band_top
setplot noise2
let cmp_noise_uvrms = inoise_total * 1e6
echo "cmp_noise_uvrms = $&cmp_noise_uvrms"
.endc
"""
    figures = run("trim_cmp", body, ["pair_difference_na", "pair_slope_na_per_mv", "integration_ns",
                                     "cmp_noise_uvrms"])
    # PMOS pair: the drain under the higher gate takes less current.
    if not figures["pair_slope_na_per_mv"] < 0:
        raise BlockRunError("trim_cmp: the pair's current difference does not fall as its input rises")
    return figures


def draw_run(seed, step):
    """One mismatch draw: the op-amp as a follower with the DAC at code 64, and the comparator."""
    body = supplies() + f"""
* OP-AMP AS A FOLLOWER, DAC AT CODE 64
vmid mid 0 {{vdd/2}}
iop ibias_op vss {step['ibias_ch_ua']:.9g}u
idac ibias_dac vss {step['ibias_dac_ua']:.9g}u
""" + code_sources(MID_CODE) + """
xdac vdd vss t0 t1 t2 t3 t4 t5 t6 ibias_dac trima trimb trim_dac
xamp vdd vss vddo vsso mid out out ibias_op trima trimb opamp_ab
rload out mid 32
cload out mid 200p
""" + comparator() + """
.options klu
.control
op
let follower_mv = (v(out) - v(mid)) * 1e3
let pair_difference_na = (i(vdp) - i(vdn)) * 1e9
echo "follower_mv = $&follower_mv"
echo "pair_difference_na = $&pair_difference_na"
.endc
"""
    return run(f"trim_draw_{seed}", body, ["follower_mv", "pair_difference_na"], AMPLIFIER, seed=seed)


# FIGURES

def figures(c):
    step, delays, fractions = step_run()
    nominal_difference, nominal_common = dac_run("trim_dac", 1, step)
    step["common_ua"] = float(nominal_common[0, MID_CODE])
    copies_difference, _ = dac_run("trim_dac_draws", DAC_COPIES, step, seed=DAC_COPIES_SEED)
    span = 1.2 * max(worst(nominal_difference), worst(copies_difference))
    gain_currents, gain_levels = gain_run(step, step["common_ua"], span)

    # Noise gain: the channel's step from code 64 to 96 over the follower's.
    stepped = step["settled_mv"] - step["offset_mv"]
    follower_step = transfer(gain_currents, gain_levels, nominal_difference[0], 1.0)[STEP_CODES[1]]
    noise_gain = stepped / follower_step
    nominal = transfer(gain_currents, gain_levels, nominal_difference[0], noise_gain)
    copies = transfer(gain_currents, gain_levels, copies_difference, noise_gain)
    inl, _, trim_step = inl_dnl(nominal)
    dnl_worst = max(worst(inl_dnl(copy)[1]) for copy in copies)

    cmp = comparator_run()
    slope = cmp["pair_slope_na_per_mv"]
    draws = [draw_run(seed, step) for seed in range(1, MISMATCH_RUNS + 1)]
    amp_sigma = abs(noise_gain) * np.std([d["follower_mv"] for d in draws], ddof=1)
    cmp_sigma = np.std([d["pair_difference_na"] / slope for d in draws], ddof=1)
    cmp_offset = cmp["pair_difference_na"] / slope
    noise_mv = cmp["cmp_noise_uvrms"] * 1e-3

    rng = np.random.default_rng(DRAW_SEED)
    offsets = step["offset_mv"] + amp_sigma * rng.standard_normal(DRAWS)
    cmp_offsets = cmp_offset + cmp_sigma * rng.standard_normal(DRAWS)
    levels = offsets[:, None] + copies[np.arange(DRAWS) % DAC_COPIES]
    left = settling(delays, fractions)
    loaded, strobe_error = calibrate(levels, cmp_offsets, noise_mv, left, rng)
    residual = levels[np.arange(DRAWS), loaded]

    return {
        "residual_mv": worst(residual),
        "cal_yield": float(np.mean(np.abs(residual) <= LIMIT_MV)),
        "trim_step_mv": trim_step,
        "trim_low_mv": step["offset_mv"] + nominal[0],
        "trim_high_mv": step["offset_mv"] + nominal[-1],
        "trim_inl_lsb": worst(inl),
        "trim_dnl_lsb": dnl_worst,
        "noise_gain": noise_gain,
        "amp_sigma_mv": amp_sigma,
        "cmp_sigma_mv": cmp_sigma,
        "cmp_offset_mv": cmp_offset,
        "cmp_noise_uvrms": cmp["cmp_noise_uvrms"],
        "strobe_error_mv": strobe_error,
    }
