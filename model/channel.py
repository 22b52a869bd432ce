"""The channel's small-signal response: loop gain, feedback factor, output impedance, gain."""

from model.sim import fill, run, table

PARENTS = ["circuits/opamp_ab.spice", "circuits/lpf3.spice", "circuits/common_out.spice"]

# Supplies through 0.1 ohm, the bias block and the trim DAC at mid-code, as in the benches.
SUPPLY_AND_TRIM = """
* SUPPLIES
vsupply vsup 0 {vdd}
rvdd vsup vdd 0.1
rvddo vsup vddo 0.1
rvss vss 0 0.1
rvsso vsso 0 0.1

* BIAS AND TRIM AT MID-CODE
xbias vdd vss ibias_ch ibias_com ibias_dac bias_gm
rt0 vss t0 1k
rt1 vss t1 1k
rt2 vss t2 1k
rt3 vss t3 1k
rt4 vss t4 1k
rt5 vss t5 1k
rt6 vdd t6 1k
xdac vdd vss t0 t1 t2 t3 t4 t5 t6 ibias_dac trima trimb trim_dac
"""

# The channel with its loop broken at the op-amp's output, where Middlebrook's double
# injection reads the loop gain. The input is muted to com through 100 ohm.
CHANNEL_NETLIST = SUPPLY_AND_TRIM + """
* COMMON OUTPUT
xcommon vdd vss vddo vsso vcm com ibias_com common_out

* CHANNEL, LOOP BROKEN AT THE OP-AMP OUTPUT
.param vinject=1 iinject=0 tone=0
vtone src com dc 0 ac {tone}
rsource src inp 100
xfilter inp vg out com lpf_rc
xamp vdd vss vddo vsso com vg out_drive ibias_ch trima trimb opamp_ab
vprobe out out_drive dc 0 ac {vinject}
iprobe 0 out dc 0 ac {iinject}
rload out com 32
cload out com 200p
"""

CHANNEL = CHANNEL_NETLIST + """
.control
save out out_drive com vg i(vprobe) v(xamp.xstage1.o1)
ac @SWEEP@
let tv = -v(out_drive) / v(out)
let zload = v(out) / (-i(vprobe))
let feedback = (v(vg) - v(com)) / (v(out) - v(com))
alterparam vinject=0
alterparam iinject=1
reset
ac @SWEEP@
let ti = i(vprobe) / (1 - i(vprobe))
let zcl = v(out) - v(com)
let drive = v(xamp.xstage1.o1)
alterparam iinject=0
alterparam tone=1
reset
ac @SWEEP@
let gain = v(out) - v(com)
let drive_gain = v(xamp.xstage1.o1)
let loop = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
let fb_re = real(ac1.feedback)
let fb_im = imag(ac1.feedback)
let zcl_re = real(ac2.zcl)
let zcl_im = imag(ac2.zcl)
let drive_re = real(ac2.drive)
let drive_im = imag(ac2.drive)
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ac2.ti)
let ti_im = imag(ac2.ti)
let zload_re = real(ac1.zload)
let zload_im = imag(ac1.zload)
let gain_re = real(gain)
let gain_im = imag(gain)
let drive_gain_re = real(drive_gain)
let drive_gain_im = imag(drive_gain)
wrdata @TABLE@ loop_re loop_im fb_re fb_im zcl_re zcl_im drive_re drive_im tv_re tv_im ti_re ti_im zload_re zload_im gain_re gain_im drive_gain_re drive_gain_im
echo "written = 1"
.endc
"""


# The same channel with the tone alone: gain at 20 Hz, and on a line sweep.
CHANNEL_TONE = CHANNEL_NETLIST + """
.control
alterparam vinject=0
alterparam tone=1
reset
save out com
ac lin 1 20 20
let gain_re = real(v(out) - v(com))
let gain_im = imag(v(out) - v(com))
wrdata @LOW@ gain_re gain_im
ac lin @COUNT@ @FIRST@ @LAST@
let gain_re = real(v(out) - v(com))
let gain_im = imag(v(out) - v(com))
wrdata @LINES@ gain_re gain_im
echo "written = 1"
.endc
"""


def response(c, name, sweep):
    """One block run of the channel at the corner, on an ngspice ac sweep ('lin 10 10k 100k').

    Returns the frequencies and, as complex arrays: the loop gain T, the feedback factor
    b = (vg - com) / (out - com) that the filter returns to the inverting input, the
    closed-loop output impedance Zcl = (out - com) / i for a current i into out, the
    response of the stage's drive o1 to that current, the gain from the input to
    out - com, and the gain from the input to o1. Also the two injections' own loop
    gains tv and ti and the load's impedance zload = out / i, from the voltage run.
    """
    path = c["dir"] / f"{name}.txt"
    body = fill(CHANNEL, SWEEP=sweep, TABLE=path)
    run(name, body, ["written"], PARENTS)
    frequency, v = table(path, 18)
    names = ["loop", "feedback", "zcl", "drive_per_current", "tv", "ti", "zload", "gain", "drive_gain"]
    values = {key: v[2 * k] + 1j * v[2 * k + 1] for k, key in enumerate(names)}
    values["f"] = frequency
    return values


def open_loop_gain(loop, feedback):
    """The op-amp's gain into its load, A = T / b, so that T = A / noise gain."""
    return loop / feedback


def noise_gain(feedback):
    """The filter's noise gain, 1 / b: from the op-amp's input to out."""
    return 1 / feedback


def output_impedance_open(tv, ti, zload):
    """The output impedance with the filter's loop open, Zol = Zs || Zload.

    The op-amp's own output impedance (its Miller loop closed) follows from the two
    injections as Zs = Zload (1 + Tv) / (1 + Ti).
    """
    source = zload * (1 + tv) / (1 + ti)
    return source * zload / (source + zload)
