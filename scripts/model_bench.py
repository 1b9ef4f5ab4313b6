"""Channel model bench."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(os.environ.get("ROOT") or Path.cwd()).resolve()
sys.path.insert(0, str(ROOT))

from errnull import model  # noqa: E402
from errnull.kit import KitError, spiceinit  # noqa: E402
from errnull.measure import middlebrook  # noqa: E402
from errnull.tables import MeasureError, read_summary, read_table  # noqa: E402
from model_params import ParameterError, card_path, prefix, read_card  # noqa: E402

# output at the loop's operating point, and the top of the normal range
VOUT = 1.2
OUT_TOP = 2.2
IREF = 10e-6
SIMULATION_MINUTES = 10

# slew run: gain of 8 about VX, so that the input's steps aim the output past the rails. Each edge
# starts with a fast jump through Rc1 and Cc1, so the model's slews are read late in their edges,
# where the boost of either side fades.
SLEW_GAIN = 8
SLEW_REST_LOW = 0.2
SLEW_REST_HIGH = 2.5
SLEW_AIM = 1.0
SLEW_LOW = (0.4, 0.9)
SLEW_HIGH = (1.7, 2.2)
SLEW_TIMES = {"rise": 3e-6, "rail_high": 8e-6, "fall": 14e-6, "end": 19e-6}

# step run: shunt current steps through 10 mOhm, 100 ns edges, 20 us holds after a 10 us supply ramp
STEPS = {"": (-5.0, 5.0), "top_": (5.0, 10.0), "down_": (10.0, -5.0)}
STEP_FIRST = 25e-6
STEP_HOLD = 20e-6
STEP_EDGE = 100e-9

# shunt of each side: to ground, or in a rail of its own at VDD - 0.15 V
SHUNT_LOW = """\
ISHUNT 0 shunt pwl($shunt)
RSHUNT shunt 0 {rshunt}
RTRACEP shunt sense_p 0.5
RTRACEN 0 sense_n 0.5"""
SHUNT_HIGH = """\
VRAIL rail 0 pwl(0 0 10u $rail)
RSHUNT rail load {rshunt}
ISHUNT load 0 pwl($shunt)
RTRACEP rail sense_p 0.5
RTRACEN load sense_n 0.5"""


@dataclass(frozen=True)
class Side:
    """Levels and devices of one side's channel"""
    name: str
    # levels above VSS on the low side, above VDD on the high side
    vcm_base: float  # amplifier's input common mode
    sense_base: float  # SENSE_N, and the high side's rail
    slew_rest_input: float  # INP that rests the slew run's OUT at 0.2 V
    boost_device: str
    shunt: str
    high: bool

    def level(self, base, vdd):
        return base + vdd if self.high else base


SIDES = {
    "low": Side("low", 0.109, 0.0, 0.1, "nsg13_hv_nmos", SHUNT_LOW, False),
    "high": Side("high", -0.3, -0.15, -0.3 - (VOUT - 0.2) / SLEW_GAIN, "nsg13_hv_pmos", SHUNT_HIGH, True),
}

BLOCKS = Template("""\
* model blocks: $amplifier loop and output stage, errnull_network ratio

.include $header
.include $netlist
.include $root/spice/$amplifier.spice
.include $root/benches/loads.spice
.param vcm=$vcm vout=$vout
* tie every node to ground through 1 TOhm, as the other benches do, for the operating point at ss_cold
.option rshunt=1e12 klu

VDD vdd 0 $vdd
VDD1 vdd1 0 $vdd
IBIAS1 0 ib1 $iref
IBIAS6 0 ib6 $iref
IBIAS7 0 ib7 $iref

* loop gain at unity gain: voltage injection at INN, then current injection in a copy
VIN1 cm1 0 {vcm}
RIN1 cm1 inp1 9.1k
Xamp1 vdd1 0 inp1 inn1 out1 ib1 imon1 $amplifier
Xload1 out1 0 errnull_adc
RNET1 out1 net1 110k
VNET1 net1 0 {vcm}
VSHIFT1 out1 shift1 {vout - vcm}
VINJ1 inn1 shift1 dc 0 ac 1

VIN6 cm6 0 {vcm}
RIN6 cm6 inp6 9.1k
Xamp6 vdd 0 inp6 inn6 out6 ib6 imon6 $amplifier
Xload6 out6 0 errnull_adc
RNET6 out6 net6 110k
VNET6 net6 0 {vcm}
VSHIFT6 out6 shift6 {vout - vcm}
VSENSE6 shift6 inn6 dc 0
IINJ6 0 inn6 dc 0 ac 1

* output stage: M12 and the boost with the driver off and OUT swept, the driver fully on at OUT = 1.2 V
Xbias7 vdd 0 ib7 vbt1 vbt2 vbc vbi vbo imon7 $bias
VB7 b7 0 0.5
VD7 d7 0 $driver_off
* The sweep reads M13 by its name, so it runs a copy of the output stage's schematic. The drawn
* stage has the same devices, and its extraction adds only capacitance, which a DC sweep does not see.
.include $output_schematic
Xpull vdd 0 b7 d7 pull vbo ${output}_schematic
VFORCE pull 0 {vout}
VD8 d8 0 $driver_on
Xdrive vdd 0 b7 d8 drive vbo $output
VDRIVE drive 0 {vout}

* network ratio, both sides
VSP sp 0 $sense_p
VSN sn 0 $sense_n
VREFN refn 0 1.2
VOUTN outn 0 2.2
Xnetwork sp sn refn outn netp netn 0 errnull_network

.save v(ib1) i(vdd1) v(shift1) v(inn1) i(vsense6) i(vforce) i(vdrive) i(vsp) i(vsn) v(netp) v(netn)
.save @n.xpull.xm13.$boost_device[ids]

.control
set wr_singlescale
set wr_vecnames

op
let supply_current = -i(vdd1)
let bias_voltage = v(ib1)
let drive_current = ${drive_sign}i(vdrive)
let netp = v(netp)
let netn = v(netn)
let sense_p_current = -i(vsp)
let sense_n_current = -i(vsn)
print supply_current bias_voltage drive_current netp netn sense_p_current sense_n_current > model_op.txt

ac dec 40 0.1 100meg
let voltage = -v(shift1)/v(inn1)
let current = -i(vsense6)/(i(vsense6) + 1)
wrdata model_loop.dat voltage current

dc VFORCE 0 $vdd 0.01
let pull_current = i(vforce)
let boost_current = @n.xpull.xm13.$boost_device[ids]
wrdata model_pull.dat pull_current boost_current
.endc
.end
""")

SLEW = Template("""\
* model slew: $amplifier at a gain of 8 with the ADC load, input steps past the rails

.include $header
.include $netlist
.include $root/spice/$amplifier.spice
.include $root/benches/loads.spice
.option rshunt=1e12 klu

VDD vdd 0 $vdd
IBIAS 0 ib $iref
VIN in 0 pwl(0 $in_low $rise $in_low $rise_end $in_aim_high $rail_high $in_aim_high $rail_high_end $in_high
+ $fall $in_high $fall_end $in_aim_low)
RIN in inp 9.1k
Xamp vdd 0 inp inn out ib imon $amplifier
Xload out 0 errnull_adc
RF out inn 70k
RG inn vx 10k
VX vx 0 $vx

.save v(out)

.control
set wr_singlescale
set wr_vecnames
tran 5n $end 0 20n
let out = v(out)
wrdata model_slew.dat out
.endc
.end
""")

STEP_SOURCES = Template("""\
.param rshunt=10m
.option rshunt=1e12 klu

* supplies ramp up together, reference current and VREF with them
VDD vdd 0 pwl(0 0 10u $vdd)
IBIAS 0 ib pwl(0 0 10u $iref)
VREFS vrefs 0 pwl(0 0 10u 1.2)
RVREF vrefs vref 100

* shunt current steps, 100 ns edges
$shunt_circuit
Xadc out 0 errnull_adc
CATEST atest 0 2p
""")

STEP_TRANSISTOR = Template("""\
* model step: $channel in normal mode

.include $header
.include $netlist
.include $root/spice/$channel.spice
.include $stdcells
.include $root/benches/loads.spice
$sources
* decoder on the core supply, held in reset
VDDD vddd 0 pwl(0 0 10u $vdd_core)
VTCK tck_drive 0 0
RTCK tck_drive tck 1k
VTDI tdi_drive 0 0
RTDI tdi_drive tdi 1k
VTLD tld_drive 0 0
RTLD tld_drive tld 1k
VRST rst_drive 0 0
RRST rst_drive rst_n 1k

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n $channel

.save v(out)

.control
set wr_singlescale
set wr_vecnames
tran 10n $end 0 20n
let out = v(out)
wrdata step_transistor.dat out
.endc
.end
""")

STEP_MODEL = Template("""\
* model step: errnull_channel_model in normal mode

.include $header
.include $root/benches/loads.spice
$sources
.model channel errnull_channel_model
$parameters

* mux controls low: normal mode
Ndut vdd 0 sense_p sense_n vref ib out atest 0 0 0 0 channel

.save v(out)

.control
pre_osdi $osdi
set wr_singlescale
set wr_vecnames
tran 10n $end 0 20n
let out = v(out)
wrdata $data out
.endc
.end
""")

FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|no simulations run|timestep too small", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get("SIGNOFF_" + name, "").strip()
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def number(name):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} = '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"SIGNOFF_{name} = '{text}' is not finite")
    return value


def progress(text):
    print(f"model_bench: {text}", file=sys.stderr, flush=True)


def simulate(folder, name, text, outputs):
    # Stale outputs are removed first, so that a run which writes nothing cannot pass.
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    progress(f"running {deck.name}")
    with open(log, "w") as file:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=file, stderr=subprocess.STDOUT,
                                    timeout=SIMULATION_MINUTES * 60)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name} ran longer than {SIMULATION_MINUTES} minutes") from None
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILED.search(line)]
    if failures:
        raise BenchError(f"{deck.name}: {failures[0]} (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck.name} wrote no {output}, see {log}")


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def summary(path):
    values = dict(read_summary(path))

    def value(name):
        if name not in values:
            raise MeasureError(f"{path}: no value {name}")
        return values[name]
    return value


def block_parameters(folder, vdd, side):
    # M12 and the boost pull OUT up on the low side and down on the high side, M11 the other way
    direction = -1.0 if side.high else 1.0

    # operating point: supply, bias pin, driver capability, network
    value = summary(folder / "model_op.txt")
    sense_p, sense_n = sense_levels(side, vdd)
    ratio_p = model.network_ratio(sense_p, value("netp"), 1.2)
    ratio_n = model.network_ratio(sense_n, value("netn"), 2.2)
    runit_p = (sense_p - value("netp")) / value("sense_p_current")
    runit_n = (sense_n - value("netn")) / value("sense_n_current")
    if not (runit_p > 0 and runit_n > 0):
        raise MeasureError(f"network: unit resistances {runit_p:.4g} and {runit_n:.4g} Ohm are not positive")
    drive = value("drive_current")
    if not drive > 0:
        raise MeasureError(f"output stage: driver current {drive:.4g} A is not positive")

    # loop gain and its fit
    path = folder / "model_loop.dat"
    table = read_table(path)
    frequency = column(table, "frequency", path).real
    loop = middlebrook(column(table, "voltage", path), column(table, "current", path))
    parameters, figures = model.fit_loop(frequency, loop)

    # M12 alone and the boost of M13, its range
    path = folder / "model_pull.dat"
    table = read_table(path)
    level = column(table, "v-sweep", path).real
    pull = direction * column(table, "pull_current", path).real
    boost = column(table, "boost_current", path).real
    at_mid = int(abs(level - VOUT).argmin())
    if not pull[at_mid] > boost[at_mid] >= 0:
        raise MeasureError(f"output stage: {pull[at_mid]:.4g} A in all and {boost[at_mid]:.4g} A of boost"
                           f" at {VOUT} V")
    stage = float(pull[at_mid] - boost[at_mid])
    if side.high:
        # The high side's M13 is off at VOUT, so its boost is read halfway up from its edge to the range's top.
        boost_edge = model.lowest_level(level, boost, 1e-6)
        if not boost_edge < OUT_TOP:
            raise MeasureError(f"output stage: the boost starts at {boost_edge:.4g} V, above {OUT_TOP} V")
        boost_read = (boost_edge + OUT_TOP) / 2
        iboost = float(np.interp(boost_read, level, boost))
    else:
        boost_edge = model.highest_level(level, boost, 1e-6)
        iboost = float(boost[at_mid])

    # slew and swing
    path = folder / "model_slew.dat"
    table = read_table(path)
    time = column(table, "time", path).real
    out = column(table, "out", path).real
    slews = {}
    for level_name, (low, high) in (("low", SLEW_LOW), ("high", SLEW_HIGH)):
        slews[f"up_{level_name}"] = model.slew_rate(time, out, low, high, SLEW_TIMES["rise"],
                                                    SLEW_TIMES["rail_high"], True)
        slews[f"down_{level_name}"] = model.slew_rate(time, out, low, high, SLEW_TIMES["fall"],
                                                      SLEW_TIMES["end"], False)
    swing_high = model.window_mean(time, out, SLEW_TIMES["rail_high"] - 0.5e-6, SLEW_TIMES["rail_high"])
    swing_low = model.window_mean(time, out, SLEW_TIMES["end"] - 0.5e-6, SLEW_TIMES["end"])
    if not (swing_low < SLEW_LOW[0] and swing_high > SLEW_HIGH[1]):
        raise MeasureError(f"swing: {swing_low:.4g} V to {swing_high:.4g} V does not span the slew windows")

    parameters.update({
        "slew_up": slews["up_high"],
        "slew_down": slews["down_low"],
        "vout_low": max(swing_low, 0.0),
        "vout_drop": vdd - swing_high,
    })
    if side.high:
        parameters.update({"isource": float(drive), "iboost": iboost, "boost_drop": boost_edge, "boost_sink": 1,
                           "isink": stage})
        edge_name, stage_name, drive_name = "boost_bottom_v", "pull_down_ua", "source_ma"
    else:
        parameters.update({"isource": stage, "iboost": iboost, "boost_drop": vdd - boost_edge,
                           "isink": float(drive)})
        edge_name, stage_name, drive_name = "boost_top_v", "pull_up_ua", "sink_ma"
    parameters.update({
        "runit": float((runit_p + runit_n) / 2),
        "ratio_p": ratio_p,
        "ratio_n": ratio_n,
        "ratest": float((runit_p + runit_n) / 2),
        "rbias": value("bias_voltage") / IREF,
        "iq": value("supply_current"),
    })
    figures.update({
        "model_slew_up_v_per_us": slews["up_high"] / 1e6,
        "model_slew_down_v_per_us": slews["down_low"] / 1e6,
        "slew_up_low_v_per_us": slews["up_low"] / 1e6,
        "slew_down_high_v_per_us": slews["down_high"] / 1e6,
        "swing_low_v": swing_low,
        "swing_high_v": swing_high,
        edge_name: boost_edge,
        "boost_ua": parameters["iboost"] * 1e6,
        stage_name: stage * 1e6,
        drive_name: drive * 1e3,
        "network_ratio_p": ratio_p,
        "network_ratio_n": ratio_n,
        "runit_kohm": parameters["runit"] / 1e3,
        "amp_supply_ua": parameters["iq"] * 1e6,
    })
    return parameters, figures


def sense_levels(side, vdd):
    """SENSE_P and SENSE_N of the network's operating point, 0.1 V apart"""
    sense = side.level(side.sense_base, vdd)
    return sense + 0.1, sense


def block_deck(paths, vdd, side):
    sense_p, sense_n = sense_levels(side, vdd)
    # M11 off for the sweep, fully on for its drive, which is printed positive
    driver_off, driver_on, drive_sign = (vdd, 0, "") if side.high else (0, vdd, "-")
    return BLOCKS.substitute(paths, vdd=vdd, vcm=f"{side.level(side.vcm_base, vdd):.6g}", vout=VOUT, iref=IREF,
                             driver_off=driver_off, driver_on=driver_on, drive_sign=drive_sign,
                             boost_device=side.boost_device, sense_p=f"{sense_p:.6g}", sense_n=f"{sense_n:.6g}")


def slew_deck(paths, vdd, side):
    # OUT = 8 INP - 7 VX, with VX so that OUT rests at 0.2 V for the side's resting INP
    vx = (SLEW_GAIN * side.level(side.slew_rest_input, vdd) - SLEW_REST_LOW) / (SLEW_GAIN - 1)

    def source(out):
        return (out + (SLEW_GAIN - 1) * vx) / SLEW_GAIN

    return SLEW.substitute(
        paths, vdd=vdd, iref=IREF, vx=f"{vx:.6g}",
        in_low=f"{source(SLEW_REST_LOW):.6g}", in_high=f"{source(SLEW_REST_HIGH):.6g}",
        in_aim_high=f"{source(vdd + SLEW_AIM):.6g}", in_aim_low=f"{source(-SLEW_AIM):.6g}",
        rise=f"{SLEW_TIMES['rise']:.6g}", rise_end=f"{SLEW_TIMES['rise'] + STEP_EDGE:.6g}",
        rail_high=f"{SLEW_TIMES['rail_high']:.6g}", rail_high_end=f"{SLEW_TIMES['rail_high'] + STEP_EDGE:.6g}",
        fall=f"{SLEW_TIMES['fall']:.6g}", fall_end=f"{SLEW_TIMES['fall'] + STEP_EDGE:.6g}",
        end=f"{SLEW_TIMES['end']:.6g}")


def step_schedule():
    # (edge, stop) of each step, and the shunt current's corners
    points = [(0.0, STEPS[""][0])]
    schedule = {}
    edge = STEP_FIRST
    for name, (before, after) in STEPS.items():
        points += [(edge, before), (edge + STEP_EDGE, after)]
        schedule[name] = (edge, edge + STEP_HOLD)
        edge += STEP_HOLD
    points.append((edge, points[-1][1]))
    shunt = " ".join(f"{time:.6g} {current:g}" for time, current in points)
    return schedule, shunt, edge


def model_card(parameters):
    return "\n".join(f"+ {name}={value:.8g}" for name, value in parameters.items())


def settling_figures(folder, schedule, kinds=("transistor", "model")):
    times = {}
    for kind in kinds:
        path = folder / f"step_{kind}.dat"
        table = read_table(path)
        time = column(table, "time", path).real
        out = column(table, "out", path).real
        for name, (edge, stop) in schedule.items():
            times[name, kind] = model.settling_time(time, out, edge, stop)[0]

    figures = {}
    for name in schedule:
        transistor = times[name, "transistor"]
        figures[f"t_settle_{name}transistor_us"] = transistor * 1e6
        for kind in kinds[1:]:
            prefix = "" if kind == "model" else "committed_"
            fitted = times[name, kind]
            figures[f"t_settle_{name}{kind}_us"] = fitted * 1e6
            figures[f"{prefix}{name}settling_error_pct"] = model.settling_error_pct(fitted, transistor)
    return figures


def output_schematic(folder, output):
    """The output stage's schematic netlist under a name of its own, for the probes of M13"""
    source = ROOT / "build" / f"{output}.spice"
    if not source.is_file():
        raise BenchError(f"no {source}; run make netlists")
    text = source.read_text()
    if text.count(f".subckt {output} ") != 1:
        raise BenchError(f"{source} holds no single {output}")
    target = folder / "output_schematic.spice"
    target.write_text(text.replace(f".subckt {output} ", f".subckt {output}_schematic "))
    return target


def compile_model(folder):
    source = ROOT / "model" / "errnull_channel.va"
    target = folder / "errnull_channel.osdi"
    target.unlink(missing_ok=True)
    progress(f"compiling {source}")
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed") from None
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {source}: {result.stdout}{result.stderr}")
    return target


def run(side):
    folder = Path(environment("DIR")).resolve()
    corner = environment("CORNER")
    vdd = number("VDD")
    temp = number("TEMP")
    vdd_core = number("VDD_CORE")
    pdk = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    stdcells = pdk / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise BenchError(f"no standard-cell netlist at {stdcells}")
    cells = prefix(side.name)
    paths = {"header": environment("HEADER"), "netlist": environment("NETLIST"), "root": ROOT, "stdcells": stdcells,
             "amplifier": f"{cells}_amp", "channel": f"{cells}_channel", "output": f"{cells}_output",
             "bias": f"{cells}_bias", "output_schematic": output_schematic(folder, f"{cells}_output")}
    spiceinit(folder, ["set norefvalue", "set numdgt=10"])
    osdi = compile_model(folder)
    progress(f"{side.name} side, corner {corner}, {vdd:g} V, {temp:g} C")

    # block runs and the fit
    simulate(folder, "model_blocks", block_deck(paths, vdd, side), ["model_op.txt", "model_loop.dat", "model_pull.dat"])
    simulate(folder, "model_slew", slew_deck(paths, vdd, side), ["model_slew.dat"])
    parameters, figures = block_parameters(folder, vdd, side)
    record = {"corner": corner, "vdd": vdd, "temp": temp, "parameters": parameters,
              "figures": {name: figures[name] for name in sorted(figures)}}
    (folder / "model_params.json").write_text(json.dumps(record, indent=2) + "\n")
    progress(f"wrote {folder / 'model_params.json'}")

    # the same step on transistors and on the model
    schedule, shunt, end = step_schedule()
    rail = f"{side.level(side.sense_base, vdd):.6g}"
    sources = STEP_SOURCES.substitute(vdd=vdd, iref=IREF,
                                      shunt_circuit=Template(side.shunt).substitute(shunt=shunt, rail=rail))
    simulate(folder, "model_step_transistor",
             STEP_TRANSISTOR.substitute(paths, sources=sources, vdd_core=vdd_core, end=f"{end:.6g}"),
             ["step_transistor.dat"])
    simulate(folder, "model_step_model",
             STEP_MODEL.substitute(paths, sources=sources, parameters=model_card(parameters), osdi=osdi,
                                   end=f"{end:.6g}", data="step_model.dat"),
             ["step_model.dat"])
    if os.environ.get("ERRNULL_MODEL_FIT_ONLY") == "1":
        progress("fit only: the committed parameter set is not stepped")
        figures.update(settling_figures(folder, schedule))
        return figures

    # the same step on the committed parameter set of this corner
    try:
        committed = read_card(card_path(corner, side.name))
    except ParameterError as error:
        raise BenchError(str(error)) from None
    progress(f"stepping the committed set {card_path(corner, side.name).name}")
    simulate(folder, "model_step_committed",
             STEP_MODEL.substitute(paths, sources=sources, parameters=model_card(committed), osdi=osdi,
                                   end=f"{end:.6g}", data="step_committed.dat"),
             ["step_committed.dat"])
    figures.update(settling_figures(folder, schedule, ("transistor", "model", "committed")))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the channel model at one corner and step it against the"
                                                 " transistors")
    parser.add_argument("--side", choices=sorted(SIDES), default="low", help="low-side or high-side channel")
    side = SIDES[parser.parse_args(arguments).side]
    try:
        figures = run(side)
    except (BenchError, KitError, MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
