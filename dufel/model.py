"""The offset loop's Verilog-A model: its parameters from block runs, and its runs in ngspice."""

import math
import os
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from . import nodeset
from .ngspice import Session, SpiceError
from .search import BITS, MID_CODE

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "channel.va"

# codes whose readings give each bit's weight against code 16
BIT_CODES = {0: 17, 1: 18, 2: 20, 3: 24, 4: 0}

# mid-band reference of the high-pass corner, well inside the baseband
MID_BAND = 2e6

# With FAST high the corner is near 500 kHz, so its reference moves up to about the geometric
# middle of that corner and the output pole near 40 MHz, where either costs under 2%.
FAST_MID_BAND = 5e6

# differential current pushed into the servo block to drive its steering pair to the limit
OVERDRIVE = 4e-3

# frequency at which R_in, C_int and gm_s are read, where the OTA input is a virtual ground
READ_AT = 1e4

# power-up: mixer offset before the loop (the dm_range case) and the settling band
POWERUP_RAW = 0.05
SETTLE_BAND = 1e-3
POWERUP_STOP = 400e-6
POWERUP_STEP = 100e-9

# wake-up: FAST held high from the start, then falling with the fixture's 10 ns edge
WAKE_FAST = 5e-6
WAKE_EDGE = 10e-9
WAKE_STOP = 100e-6
WAKE_STEP = 20e-9


@dataclass
class Parameters:
    r_load: float
    c_load: float
    gm_steer: float
    i_limit: float
    r_in: float
    r_fast: float
    c_int: float
    a0: float
    f_unity: float
    ota_limit: float
    vos: float
    w0: float
    w1: float
    w2: float
    w3: float
    w4: float

    def weights(self):
        return [self.w0, self.w1, self.w2, self.w3, self.w4]

    def vtrim(self, code):
        """Offset at the OTA input that the trim adds at code, against code 16."""
        bits = [(code >> bit) & 1 for bit in range(BITS)]
        bits[4] -= 1
        return sum(weight * bit for weight, bit in zip(self.weights(), bits))

    def input_resistance(self, fast=False):
        """The integrator's input resistance, r_in alone or with r_fast beside it."""
        return 1 / (1 / self.r_in + 1 / self.r_fast) if fast else self.r_in

    def hp_corner(self, fast=False):
        """High-pass corner of the loop's own equations, for a first check of a run."""
        return self.gm_steer * self.r_load / (2 * math.pi * self.input_resistance(fast) * self.c_int)


def compile_model(folder):
    """Compile model/channel.va with OpenVAF into folder; returns the .osdi path."""
    target = Path(folder) / "channel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SpiceError(f"openvaf failed on {SOURCE}: {(result.stdout + result.stderr)[-400:]}")
    return target


def columns(path, count):
    """A wrdata file of count real vectors: the scale, then each vector."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 2:
        raise SpiceError(f"{path.name} has {data.shape[1]} columns and {len(data)} lines, expected {2 * count} columns")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(count)]


def at(frequency, scale, values):
    """Value at one frequency, interpolated in log frequency."""
    if not scale[0] <= frequency <= scale[-1]:
        raise SpiceError(f"{frequency:g} Hz is outside the sweep {scale[0]:g} to {scale[-1]:g} Hz")
    return float(numpy.interp(math.log10(frequency), numpy.log10(scale), values))


def high_pass(scale, response_db, mid_band=MID_BAND):
    """Lowest frequency at which the response is within 3 dB of its value at mid_band."""
    reference = at(mid_band, scale, response_db)
    below = numpy.nonzero((response_db < reference - 3) & (scale < mid_band))[0]
    if len(below) == 0 or below[-1] + 1 >= len(scale):
        raise SpiceError("the response never falls 3 dB below its mid-band value")
    last = below[-1]
    low, high = numpy.log10(scale[last]), numpy.log10(scale[last + 1])
    fraction = (reference - 3 - response_db[last]) / (response_db[last + 1] - response_db[last])
    return 10 ** (low + fraction * (high - low))


def decks(folder, header, netlist):
    """The block decks of one corner."""
    folder = Path(folder)
    common = [f".include {header}", f".include {netlist}"]
    channel = [*common, f".include {ROOT}/cells/channel.spice", f".include {ROOT}/benches/fixture.spice"]

    load = "\n".join([
        "* dufel-servo model parameters: mixer load, offset loop opened above 0.1 Hz",
        *channel,
        "xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast sp sn bbp bbn",
        "+ ota_p ota_n ota_p ota_n cmfb cmfb tail tail gap gap channel_open",
        "",
        "* steering current kept at DC, sent to ground at AC",
        "lbreakp sp bbp 1e6",
        "lbreakn sn bbn 1e6",
        "cbreakp sp 0 1",
        "cbreakn sn 0 1",
        "",
        "iinj_p 0 bbp dc 0 ac 0.5",
        "iinj_n 0 bbn dc 0 ac 0.5 180",
        ".options rshunt=1e12",
        ".end",
    ])

    servo = "\n".join([
        "* dufel-servo model parameters: offset core and trim DAC on a bench load",
        *common,
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 50u",
        "xbias vdd 0 iref itail igm iquad iota icm vcmref tail tail gap gap pd fast pdb fastb bias_cell",
        "xcore vdd 0 bbp_core bbn_core steerp steern iota dacp dacn vtail ota_p ota_n ota_p ota_n cmfb cmfb fastb offset_core",
        "xtrim vdd 0 trim0 trim1 trim2 trim3 trim4 dacp dacn vtail trim_dac",
        *(f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(BITS)),
        "vpd pd 0 dc 0",
        "vfast fast 0 dc 0",
        "",
        "* current probes at the core's inputs and steering outputs",
        "vinp bbp bbp_core 0",
        "vinn bbn bbn_core 0",
        "vsteerp steerp bbp 0",
        "vsteern steern bbn 0",
        "",
        "* 1 kohm a side to a level that puts the outputs near VDD - 0.8 V with the steering current",
        "rloadp bbp vload 1k",
        "rloadn bbn vload 1k",
        "bload vload 0 v=v(vdd)-0.92",
        "cload bbp bbn 2p",
        "",
        "idrivep 0 bbp dc 0 ac 0.5",
        "idriven 0 bbn dc 0 ac 0.5 180",
        ".options rshunt=1e12",
        ".end",
    ])

    transistors = "\n".join([
        "* dufel-servo high-pass corner on transistors, loop closed, LO static",
        *channel,
        "xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel",
        "iinj_p 0 bbp dc 0 ac 0.5",
        "iinj_n 0 bbn dc 0 ac 0.5 180",
        ".end",
    ])

    # The fixture drives FAST from .param fast, and a later .param wins.
    transistors_fast = transistors.replace("\n.end", "\n.param fast=1\n.end")

    paths = {}
    for name, text in (("load", load), ("servo", servo), ("transistors", transistors),
                       ("transistors_fast", transistors_fast)):
        paths[name] = folder / f"{name}.sp"
        paths[name].write_text(text + "\n")
    return paths


def ac_curve(deck, folder, env, name, sweep, expression):
    """One AC run of a block deck, solved from a nodeset of its supply sweep, and one real curve from it."""
    solved = nodeset.solve(deck, folder, env)
    with Session(solved, cwd=folder, log=Path(folder) / f"{name}.log", env=env) as session:
        nodeset.analysis(session, f"ac {sweep}")
        session.command(f"let curve = {expression}")
        session.command(f"wrdata {name}.txt curve")
    return columns(Path(folder) / f"{name}.txt", 1)


def run_load(deck, folder, env):
    """R_L and the output capacitance seen by the loop, with the loop opened."""
    scale, zmag = ac_curve(deck, folder, env, "load", "dec 20 100 10g", "abs(v(bbp)-v(bbn))")
    r_load = at(1e3, scale, zmag)
    fall = numpy.nonzero((zmag < r_load / math.sqrt(2)) & (scale > 1e3))[0]
    if len(fall) == 0:
        raise SpiceError("the load impedance never falls 3 dB")
    above, below = fall[0], fall[0] - 1
    fraction = (zmag[below] - r_load / math.sqrt(2)) / (zmag[below] - zmag[above])
    pole = 10 ** (math.log10(scale[below]) + fraction * math.log10(scale[above] / scale[below]))
    return r_load, 1 / (2 * math.pi * pole * r_load)


def run_servo(deck, folder, env, vdd):
    """OTA, integrator, steering pair and trim DAC figures from the servo block."""
    # Solved from a nodeset of its supply sweep, as the channel decks are: at tt, 3.3 V, 105 C the
    # first operating point from scratch met a singular matrix in gmin stepping on the bandgap.
    solved = nodeset.solve(deck, folder, env)
    with Session(solved, cwd=folder, log=Path(folder) / "servo.log", env=env) as session:
        def reading(code):
            for bit in range(BITS):
                session.command(f"alter vtrim{bit} dc={vdd if (code >> bit) & 1 else 0}")
            nodeset.analysis(session, "op")
            return session.print_value("v(bbp)-v(bbn)")

        vos = reading(MID_CODE)
        weights = []
        for bit, code in BIT_CODES.items():
            weights.append((reading(code) - vos) * (-1 if bit == 4 else 1))
        reading(MID_CODE)

        # steering pair driven to its limit, both ways
        limits = []
        for sign in (1, -1):
            session.command(f"alter idrivep dc={sign * OVERDRIVE / 2}")
            session.command(f"alter idriven dc={-sign * OVERDRIVE / 2}")
            nodeset.analysis(session, "op")
            steer = session.print_value("i(vsteerp)-i(vsteern)")
            swing = session.print_value("v(ota_p)-v(ota_n)")
            limits.append((abs(steer), abs(swing)))
        session.command("alter idrivep dc=0")
        session.command("alter idriven dc=0")

        session.command("ac dec 20 1m 1g")
        session.command("let vin = v(bbp)-v(bbn)")
        session.command("let hmag = abs((v(ota_p)-v(ota_n))/vin)")
        session.command("let hphase = cph((v(ota_p)-v(ota_n))/vin)")
        session.command("let rin = abs(vin/(i(vinp)-i(vinn)))")
        session.command("let gms = abs((i(vsteerp)-i(vsteern))/(v(ota_p)-v(ota_n)))")
        session.command("wrdata servo.txt hmag hphase rin gms")

        # FAST high: R_f and its switch join R_in
        session.command(f"alter vfast dc={vdd}")
        session.command("ac dec 20 1k 100k")
        session.command("let rin = abs((v(bbp)-v(bbn))/(i(vinp)-i(vinn)))")
        session.command("wrdata servo_fast.txt rin")

    scale, hmag, hphase, rin, gms = columns(Path(folder) / "servo.txt", 4)
    r_in = at(READ_AT, scale, rin)
    r_both = at(READ_AT, *columns(Path(folder) / "servo_fast.txt", 1))
    if r_both >= r_in:
        raise SpiceError(f"the input resistance with FAST high, {r_both:g} ohm, is not below R_in, {r_in:g} ohm")
    c_int = 1 / (2 * math.pi * READ_AT * r_in * at(READ_AT, scale, hmag))

    # The OTA's own unity-gain frequency, where the integrator's phase departs 45 deg from -1/sRC.
    phase = numpy.unwrap(hphase)
    departure = numpy.degrees(phase - at(READ_AT, scale, phase))
    upper = numpy.nonzero((scale > READ_AT) & (departure < -45))[0]
    if len(upper) == 0:
        raise SpiceError("the integrator's phase never departs 45 deg")
    f_unity = float(scale[upper[0]])

    return Parameters(
        r_load=0, c_load=0,
        gm_steer=at(READ_AT, scale, gms),
        i_limit=min(limit[0] for limit in limits),
        r_in=r_in, r_fast=1 / (1 / r_both - 1 / r_in), c_int=c_int,
        a0=float(hmag[0]), f_unity=f_unity,
        ota_limit=min(limit[1] for limit in limits),
        vos=vos, w0=weights[0], w1=weights[1], w2=weights[2], w3=weights[3], w4=weights[4],
    )


def run_transistors(deck, folder, env, mid_band=MID_BAND):
    """The channel's own high-pass corner, as the flat bench drives it."""
    curve = ac_curve(deck, folder, env, Path(deck).stem, "dec 40 100 100meg", "db(v(bbp)-v(bbn))")
    return high_pass(*curve, mid_band=mid_band)


def parameters(folder, header, netlist, vdd, env=None):
    """Every model parameter from block runs at one corner."""
    paths = decks(folder, header, netlist)
    found = run_servo(paths["servo"], folder, env, vdd)
    found.r_load, found.c_load = run_load(paths["load"], folder, env)
    return found, paths


def model_line(parameters, code=MID_CODE, raw=0.0, name="servo"):
    values = " ".join(f"{key}={value:.6g}" for key, value in asdict(parameters).items())
    return f".model {name} dufel_servo {values} code={code} v_raw={raw:.6g}"


def run_model(folder, osdi, body, control, name):
    """One ngspice run of the model alone, with its own start-up file."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* dufel-servo model: {name}", *body, ".control", *control, ".endc", ".end"]) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise SpiceError(f"the model's {name} run failed; see {folder / (name + '.log')}")
    return folder


def model_high_pass(parameters, folder, osdi, fast=False):
    name, level, mid_band = ("model_ac_fast", 1, FAST_MID_BAND) if fast else ("model_ac", 0, MID_BAND)
    body = [model_line(parameters), "nservo out x ota pole fast servo", f"vfast fast 0 dc {level}",
            "iin 0 out dc 0 ac 1"]
    control = ["ac dec 40 100 100meg", "let response = db(v(out))", "wrdata response.txt response"]
    place = run_model(folder, osdi, body, control, name)
    scale, response = columns(place / "response.txt", 1)
    return high_pass(scale, response, mid_band=mid_band)


def model_offsets(parameters, folder, osdi, name="model_codes"):
    """The model's output offset at every code, one operating point."""
    body = []
    for code in range(1 << BITS):
        body += [model_line(parameters, code, name=f"servo{code}"),
                 f"nservo{code} out{code} x{code} ota{code} pole{code} 0 servo{code}"]
    control = ["op", "wrdata codes.txt " + " ".join(f"v(out{code})" for code in range(1 << BITS))]
    place = run_model(folder, osdi, body, control, name)
    data = numpy.loadtxt(place / "codes.txt", ndmin=2)
    if data.shape != (1, 2 << BITS):
        raise SpiceError(f"codes.txt has shape {data.shape}")
    return [float(data[0, 2 * code + 1]) for code in range(1 << BITS)]


def settled(time, out, band=SETTLE_BAND):
    """Time from which out stays within band of its last value; SpiceError if only the last point is."""
    outside = numpy.nonzero(numpy.abs(out - out[-1]) > band)[0]
    if len(outside) and outside[-1] + 1 >= len(time) - 1:
        raise SpiceError(f"the model has not settled within {time[-1] * 1e6:g} us")
    return float(time[outside[-1] + 1]) if len(outside) else 0.0


def powerup(parameters, folder, osdi, wake=False):
    """Power-up on the model: the mixer offset applied with every state at zero and the
    OTA output at its limit, both ways. A wake-up starts the same way with FAST high until
    WAKE_FAST. Returns the longer settling time and its waveform."""
    if wake:
        kind, stop, step = "wake", WAKE_STOP, WAKE_STEP
        fast = f"vfast fast 0 pwl(0 1 {WAKE_FAST:g} 1 {WAKE_FAST + WAKE_EDGE:g} 0)"
    else:
        kind, stop, step = "powerup", POWERUP_STOP, POWERUP_STEP
        fast = "vfast fast 0 dc 0"

    worst = None
    for sign in (1, -1):
        name = f"model_{kind}_{'plus' if sign > 0 else 'minus'}"
        start = sign * parameters.ota_limit
        body = [model_line(parameters, raw=POWERUP_RAW), "nservo out x ota pole fast servo", fast,
                f".ic v(out)=0 v(x)=0 v(ota)={start:.6g} v(pole)={start * 3:.6g}"]
        control = [f"tran 20n {stop:g} 0 {step:g} uic", f"wrdata {kind}.txt v(out)"]
        place = run_model(folder, osdi, body, control, name)
        time, out = columns(place / f"{kind}.txt", 1)
        settle = settled(time, out)
        if worst is None or settle > worst[0]:
            worst = (settle, time, out)
    return worst
