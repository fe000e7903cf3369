import math
from pathlib import Path

from . import flow_report
from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent

F_REF = 32e6
T_REF = 1 / F_REF
EDGE = 200e-12
CHANNEL = 5

# The routed lo_ctrl is timed at the Liberty corner of the transistors' process, so a crossing
# such as ss_cold takes the slow delays.
LIBERTY_CORNERS = {"tt": "typical", "ss": "slow", "ff": "fast"}
ICP_CODE = 16
DAC_RISE = 100e-12
COIL_HENRY = 16e-9


def channel_hz(channel):
    return (402.15e6 + 0.3e6 * channel)


def reference_pwl(vdd, t_first, cycles, step_at=None, step=0.0):
    """A reference clock with 200 ps edges; edges from step_at on are delayed by step."""
    points = [(0.0, 0.0)]
    for index in range(cycles):
        rise = t_first + index * T_REF
        if step_at is not None and rise >= step_at:
            rise += step
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    body = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"pwl({body})"


def dsm_output_delay(process, path=None):
    """Bridged p and s leave the modulator this long after div_out rises: the latest of the routed
    clock-to-output delays from div_clk to p and s at the Liberty corner of the process (make flow)."""
    path = Path(path) if path else flow_report.FLOW / flow_report.PS_DELAY
    if process not in LIBERTY_CORNERS:
        raise MeasureError(f"no routed modulator delay for process {process}")
    if not path.is_file():
        raise MeasureError(f"{path}: no routed modulator delay report (make flow)")
    return max(flow_report.read_delays(path)[LIBERTY_CORNERS[process]].values())


def digital_word(value, bits):
    return [(value >> index) & 1 for index in range(bits)]


def logic_sources(vdd, nets):
    """Static control levels for the transistor blocks, each from a bench source through 1 kOhm."""
    lines = []
    for net, level in nets.items():
        lines.append(f"v{net} {net}_src 0 {vdd * level:g}")
        lines.append(f"r{net} {net}_src {net} 1k")
    return "\n".join(lines)


# BEHAVIOURAL BLOCKS
def pfd_behavioural(vdd):
    return f"""
* PFD, XSPICE
.model pfd_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p
.model pfd_dac dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p
.model pfd_dff d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p
.model pfd_and d_and rise_delay=400p fall_delay=50p
vpfd_high pfd_high 0 {vdd:g}
apfd_in [ref fb pfd_high] [ref_d fb_d one_d] pfd_adc
apfd_zero zero_d pfd_zero
.model pfd_zero d_pulldown
apfd_up one_d ref_d zero_d pfd_rst up_d upb_d pfd_dff
apfd_dn one_d fb_d zero_d pfd_rst dn_d dnb_d pfd_dff
apfd_rst [up_d dn_d] pfd_rst pfd_and
apfd_out [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_dac
"""


def cp_behavioural(vdd, icp):
    return f"""
* PUMP, BEHAVIOURAL
bcp 0 vctrl i={icp:g}*(v(up)-v(dn))/{vdd:g}
"""


def lpf_behavioural(r1, c1, c2):
    return f"""
* FILTER, IDEAL R AND C
rlpf1 vctrl lpf_c1 {r1:g}
clpf1 lpf_c1 0 {c1:g}
clpf2 vctrl 0 {c2:g}
"""


COUNTER_OUTPUT = {"XM116": "p", "XM117": "n"}     # the inverter that drives div_out


def counter_output_devices(path=ROOT / "spice" / "pcounter.sp"):
    """Model and size of each device of the counter's div_out inverter, as spice/pcounter.sp has them."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in COUNTER_OUTPUT:
            if len(words) < 6 or words[1:3] != ["div_out", "dqb"]:
                raise MeasureError(f"{path}: {words[0]} is not the div_out inverter")
            devices[COUNTER_OUTPUT[words[0]]] = " ".join(words[5:])
    if sorted(devices) != ["n", "p"]:
        raise MeasureError(f"{path}: no div_out inverter ({', '.join(COUNTER_OUTPUT)})")
    return devices


def output_inverter(vdd, load=17e-15):
    """The counter's div_out inverter on kit devices, driven by the bridge's fb_b."""
    devices = counter_output_devices()
    return f"""
* COUNTER OUTPUT INVERTER
* The devices of spice/pcounter.sp's div_out inverter. cfb is that cell's own 2 fF wire estimate
* and the top level's 15 fF to the PFD and modulator.
vdd_divout vdd_divout 0 {vdd:g}
xfb_p fb fb_b vdd_divout vdd_divout {devices["p"]}
xfb_n fb fb_b 0 0 {devices["n"]}
cfb fb 0 {load:.3g}
"""


OFFSET_BITS = 13


def offset_sources(vdd, at, lsb):
    """The fraction offset's bits, each from 0 to its level of lsb with a 200 ps edge at time at."""
    lines = []
    for index, bit in enumerate(digital_word(lsb & (2 ** OFFSET_BITS - 1), OFFSET_BITS)):
        level = vdd * bit
        lines.append(f"vdiv_off{index} div_off{index}_src 0 pwl(0 0 {at:.6e} 0 {at + EDGE:.6e} {level:g})")
        lines.append(f"rdiv_off{index} div_off{index}_src div_off{index} 1k")
    return "\n".join(lines)


def divider_behavioural(vdd, delay, channel=CHANNEL, inverter_delay=None, offset=None):
    """Bit-true divider and modulator in d_cosim, clocked by the oscillator's edges on d_vco.

    delay runs from an oscillator edge to fb crossing vdd/2, so the bridge's half edge comes off it.
    With inverter_delay, the bridge drives the counter's own output inverter, whose delay from
    fb_b to fb comes off as well. offset (time, LSB) steps the fraction through the pre-emphasis.
    """
    channel_bits = digital_word(channel, 4)
    sources = {f"div_ch{index}": bit for index, bit in enumerate(channel_bits)}
    sources["div_dither"] = 1
    inputs = ["ch3", "ch2", "ch1", "ch0", "dither", "rst"]
    if offset is None:
        library = ROOT / "build" / "cosim" / "lo_divider_cosim.so"
        offset_lines = ""
    else:
        library = ROOT / "build" / "cosim" / "lo_divider_tx_cosim.so"
        inputs = [f"off{index}" for index in reversed(range(OFFSET_BITS))] + inputs
        offset_lines = offset_sources(vdd, *offset) + "\n"
    analog_in = " ".join(f"div_{name}" for name in inputs)
    digital_in = " ".join(f"d_{name}" for name in inputs)
    model_delay = delay - DAC_RISE / 2 - (inverter_delay or 0.0)
    if inverter_delay is None:
        divider_out, bridge_out, stage = "d_div", "fb", ""
    else:
        divider_out, bridge_out = "d_divb", "fb_b"
        stage = ("* fb_b is the counter's dqb, so the digital output is inverted before the bridge.\n"
                 "adiv_inv d_div d_divb div_inv\n"
                 ".model div_inv d_inverter rise_delay=1e-12 fall_delay=1e-12\n"
                 + output_inverter(vdd))
    return f"""
* DIVIDER AND MODULATOR, D_COSIM
{logic_sources(vdd, sources)}
{offset_lines}* rst_n starts high and falls at 1 ns, because a two-state model needs a falling edge to reset.
vdiv_rst div_rst_src 0 pwl(0 {vdd:g} 1n {vdd:g} 1.2n 0 10n 0 10.2n {vdd:g})
rdiv_rst div_rst_src div_rst 1k
.model div_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p
adiv_in [{analog_in}] [{digital_in}] div_adc
adiv [{digital_in} d_vco] [d_ovl d_s d_p3 d_p2 d_p1 d_p0 d_div] div_model
.model div_model d_cosim simulation="{library}" delay={max(model_delay, 1e-12):.4e}
adiv_out [{divider_out} d_p3 d_p2 d_p1 d_p0 d_s d_ovl] [{bridge_out} p3 p2 p1 p0 s overload] div_dac
.model div_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1f t_rise={DAC_RISE:g} t_fall={DAC_RISE:g}
{stage}"""


FREQUENCY_BASE = 200e6
FREQUENCY_SCALE = 1e9


def oscillator_behavioural(fit):
    """Verilog-A frequency and varactor load fitted at the corner, and a d_osc for its edges."""
    return f"""
* OSCILLATOR, VERILOG-A FITTED AT THE CORNER
.model lo_vco_fit lo_vco f0={fit['f0']:.6e} v0={fit['v0']:.6g} kvco={fit['kvco']:.6e} k2={fit['k2']:.6e}
+ rvar={fit['rvar']:.4e} cvar={fit['cvar']:.4e} fbase={FREQUENCY_BASE:g} fscale={FREQUENCY_SCALE:g}
nvco fout vctrl lo_vco_fit
* d_osc integrates the phase and queues each edge at its own time, so the step is free of the
* oscillator's cycle. fout is offset by fbase, so its 0 V before the operating point is still a
* positive frequency.
.model vco_edges d_osc cntl_array=[0 1] freq_array=[{FREQUENCY_BASE:g} {FREQUENCY_BASE + FREQUENCY_SCALE:g}]
+ duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
avco fout d_vco vco_edges
"""


# TRANSISTOR BLOCKS
def analog_front(vdd, transistors, icp_code=ICP_CODE):
    """The chosen blocks of bias, PFD, pump and filter as transistors, each on its own supply."""
    blocks = {"pfd": "xpfd ref fb up upb dn dnb vdd_pfd 0 pfd",
              "cp": "xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref vctrl vdd_cp 0 cp",
              "lpf": "xlpf vctrl vlo vmid vhi force_lo force_mid force_hi c1_hold c1_pre vdd_lpf 0 lpf"}
    chosen = [name for name in ("pfd", "cp", "lpf") if name in transistors]
    if {"cp", "lpf"} & transistors:
        chosen.insert(0, "bias")
        blocks["bias"] = "xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias 0 bias"
    nets = {}
    if "cp" in transistors:
        nets.update({f"icp{index}": bit for index, bit in enumerate(digital_word(icp_code, 5))})
    if "bias" in chosen:
        nets.update(en=1, cal=0)
    if "lpf" in transistors:
        nets.update(force_lo=0, force_mid=0, force_hi=0, c1_hold=0, c1_pre=0)
    supply = "\n".join(f"vdd_{block} vdd_{block} 0 {vdd:g}" for block in chosen)
    instances = "\n".join(blocks[block] for block in chosen)
    return f"""
* SUPPLIES AND CONTROLS
{supply}
{logic_sources(vdd, nets)}
* TRANSISTOR BLOCKS
{instances}
"""


def pfd_idle(instance, vdd):
    """.ic that starts the TSPC PFD with neither UP nor DN, whatever the level of fb.

    qr and qf are dynamic while their inputs rest, and the operating point leaves them wherever
    the solver lands. With div_out high there the fb flop starts with DN asserted, so pf is held
    low as after a reset and both outputs high.
    """
    return f".ic v({instance}.qr)={vdd:g} v({instance}.qf)={vdd:g} v({instance}.pf)=0"


# SETTLING RUN
# ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is present, and the
# loop decks keep that. With xtrtol=7 a settling run at tt left the PFD's dynamic pf node at 0.85 V
# after a reset, so DN stayed asserted for a whole reference cycle. xtrtol=3 still moved vctrl by
# 79 mV and fb by 0.66 ns against trtol 1 in a settling run at tt.
def settle_deck(header, netlist, vdd, fit, divider_delay, transistors, reference, vlock, tstop,
                table, c1_node, filter_values, icp_code=ICP_CODE, max_step=100e-12, inverter_delay=0.0,
                reltol=None, offset=None):
    """One phase-step run: fitted oscillator and divider, and the PFD, pump and filter as chosen.

    With the kit's models (a header), fb comes from the counter's output inverter on transistors.
    With offset (time, LSB), the fraction steps through the pre-emphasis and fout is written too.
    """
    parts = [f"dacite-lo settling run ({', '.join(sorted(transistors)) or 'behavioural'})"]
    if header:
        parts += [f".include {header}", f".include {netlist}"]
    else:
        parts.append(f".param vdd={vdd:g}")
    parts.append(f"vref ref_src 0 {reference}\nrref ref_src ref 1k\ncref ref 0 5f")
    if transistors:
        parts.append(analog_front(vdd, transistors, icp_code))
    if "pfd" not in transistors:
        parts.append(pfd_behavioural(vdd))
    if "cp" not in transistors:
        parts.append(cp_behavioural(vdd, filter_values["icp"] * icp_code / ICP_CODE))
    if "lpf" not in transistors:
        parts.append(lpf_behavioural(filter_values["r1"], filter_values["c1"], filter_values["c2"]))
    parts.append(oscillator_behavioural(fit))
    parts.append(divider_behavioural(vdd, divider_delay, inverter_delay=inverter_delay if header else None,
                                     offset=offset))
    parts.append(f".ic v(vctrl)={vlock:.5g} v({c1_node})={vlock:.5g}")
    if "pfd" in transistors:
        parts.append(pfd_idle("xpfd", vdd))
    osdi = "" if header else f"pre_osdi {ROOT / 'build' / 'va' / 'lo_vco.osdi'}\n"
    options = "method=trap" + (f" reltol={reltol:g}" if reltol else "")
    probes = "v(ref) v(fb) v(vctrl)" + (" v(fb_b)" if header else "") + (" v(fout)" if offset else "")
    parts.append(f""".options {options}
.control
{osdi}set num_threads=1
tran 20p {tstop:.4e} 0 {max_step:.3e}
rusage all
set wr_singlescale
set wr_vecnames
wrdata {table} {probes}
.endc
.end
""")
    return "\n".join(parts)


# TEN-CYCLE TRANSISTOR RUN
SUPPLIES = ["bias", "pfd", "cp", "lpf", "vwin", "vco", "lobuf", "divbuf", "pre", "pcnt"]


def transistor_deck(header, netlist, vdd, band, vlock, c1_node, amplitude, reference, tstop,
                    table, dsm_delay, channel=CHANNEL, icp_code=ICP_CODE, max_step=10e-12,
                    charge_tolerance=None, reltol=None, tail_code=15):
    """The whole loop on transistors, with lo_dsm in d_cosim, started in lock."""
    library = ROOT / "build" / "cosim" / "lo_dsm_cosim.so"
    nets = {f"icp{index}": bit for index, bit in enumerate(digital_word(icp_code, 5))}
    nets.update({f"band{index}": bit for index, bit in enumerate(digital_word(band, 4))})
    nets.update({f"tail{index}": bit for index, bit in enumerate(digital_word(tail_code, 4))})
    nets.update(en=1, cal=0, force_lo=0, force_mid=0, force_hi=0, c1_hold=0, c1_pre=0, vwin_en=1)
    digital = {f"dsm_ch{index}": bit for index, bit in enumerate(digital_word(channel, 4))}
    digital["dsm_dither"] = 1
    supplies = "\n".join(f"vdd_{name} vdd_{name} 0 {vdd:g}" for name in SUPPLIES)
    ports = " ".join(f"vdd_{name}" for name in SUPPLIES)
    probes = " ".join(f"i(vdd_{name})" for name in SUPPLIES)
    tank_farads = 1 / ((2 * math.pi * channel_hz(channel)) ** 2 * COIL_HENRY)
    kick = amplitude * tank_farads / 220e-12
    options = ("method=trap" + (f" reltol={reltol:g}" if reltol else "")
               + (f" chgtol={charge_tolerance:.0e}" if charge_tolerance else "") + " rshunt=1e12")
    return f"""dacite-lo whole loop on transistors, band {band}, channel {channel}
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'vco.sp'}
.include {ROOT / 'spice' / 'top.sp'}
.include {ROOT / 'tb' / 'coil.sp'}

* SUPPLIES AND CONTROLS
{supplies}
{logic_sources(vdd, nets)}
vref ref_src 0 {reference}
rref ref_src ref 1k
cref ref 0 5f

* SYNTHESIZER AND COIL
xtop ref en cal icp0 icp1 icp2 icp3 icp4 band0 band1 band2 band3 tail0 tail1 tail2 tail3 p0 p1 p2 p3 s
+ force_lo force_mid force_hi c1_hold c1_pre vwin_en outp outn lo_p lo_n clk pre_out div_out vctrl vlow vhigh
+ amp_ok {ports} 0 lo_top
camp amp_ok 0 2f
xcoil outp outn coil
clo_p lo_p 0 200f
clo_n lo_n 0 200f

* MODULATOR, D_COSIM
{logic_sources(vdd, digital)}
* rst_n starts high and falls at 1 ns, because a two-state model needs a falling edge to reset.
vdsm_rst dsm_rst_src 0 pwl(0 {vdd:g} 1n {vdd:g} 1.2n 0 8n 0 8.2n {vdd:g})
rdsm_rst dsm_rst_src dsm_rst 1k
.model dsm_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p
adsm_in [dsm_ch3 dsm_ch2 dsm_ch1 dsm_ch0 dsm_dither dsm_rst div_out] [d_ch3 d_ch2 d_ch1 d_ch0 d_dither d_rst d_div] dsm_adc
adsm [d_ch3 d_ch2 d_ch1 d_ch0 d_dither d_rst d_div] [d_ovl d_s d_p3 d_p2 d_p1 d_p0] dsm_model
.model dsm_model d_cosim simulation="{library}" delay={dsm_delay:.3e}
adsm_out [d_p3 d_p2 d_p1 d_p0 d_s d_ovl] [p3_drv p2_drv p1_drv p0_drv s_drv overload] dsm_dac
.model dsm_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1f t_rise=100p t_fall=100p
* logic cell drive and route into the counter
rp0 p0_drv p0 2k
rp1 p1_drv p1 2k
rp2 p2_drv p2 2k
rp3 p3_drv p3 2k
rs s_drv s 2k
cp0 p0 0 5f
cp1 p1 0 5f
cp2 p2 0 5f
cp3 p3 0 5f
cs s 0 5f

* START IN LOCK
* The tank starts balanced and one short bench pulse charges it to its running amplitude, because
* an initial differential voltage across the coil would start it with a large DC coil current.
ikick outp outn pulse(0 {kick:.4g} 0.5n 20p 20p 200p 1)
.ic v(vctrl)={vlock:.5g} v({c1_node})={vlock:.5g}
{pfd_idle("xtop.xpfd", vdd)}

* The 1 TOhm shunts give the dynamic nodes of the TSPC logic a DC path, without which the
* operating point fails at the fast corner.
.options {options}
.control
set num_threads=1
tran 5p {tstop:.4e} 0 {max_step:.3e}
rusage all
set wr_singlescale
set wr_vecnames
wrdata {table} v(ref) v(div_out) v(outp) v(outn) v(vctrl) v(p0) v(p1) v(p2) v(p3) v(s) v(overload) {probes}
.endc
.end
"""
