import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import fit, post, raw, spectrum

CARRIER_HZ = 58e9
FRONT_DBM = (-9, -5, -3, -1)
# the input buffer's and tap's curves pass through the operating level, and the specified input
# range weighs twenty times the levels outside it in the fits
SPECIFIED_DBM = (-5, -1)
OUTSIDE_WEIGHT = 0.05
OPERATING_DBM = -3
LOW_OHMS = 25.0
# one split level, as the splitters' large-signal impedance and gain hardly move with it; the run
# drives the core between its -3 and 0 dBm levels, so the core's curve takes it as a point too
SPLIT_DBM = (2,)
CORE_DBM = (-12, -3, 0)
ITERATIONS = 8
BAND_HZ = (56.5e9, 60e9)
FLAT_HZ = np.linspace(BAND_HZ[0], BAND_HZ[1], 5)
FLAT_DBM = (-5, -3, -1)
SWEEP = "ac lin 33 50g 66g"
RESONANCE_HZ = (52e9, 64e9)
DC_BLOCK = 10e-12
PORT_BLOCK = 10e-12
SPLITTER_OHMS = 50.0
LOAD_OHMS = 50.0
LOAD_FARADS = 20e-15
TRAN = "tran 0.25p 1n"
# block runs stop once the tanks have settled after the 100 ps envelope and ten cycles are read.
# The front runs 100 ps longer: its -3 dBm figures still drift as the units heat, and the output
# impedance taken from its two loads magnifies that drift.
FRONT_TRAN = "tran 0.25p 0.4n"
BLOCK_TRAN = "tran 0.25p 0.3n"
# at most this many ngspice processes at once, each on one thread
WORKERS = 3
OUTPUTS = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(tap)"]

SUPPLY = """vvcc vcc_pad 0 {vdd}
xbond vcc_pad vcc bond_wire
vvio vio 0 {vio}
xref vio ref bench_ref
viref ref iref dc 0"""

TERMINATED_SPLITTER_PORTS = """* splitter ports left to 50 ohm behind a dc block
cdc_ap a_p ta_p 10p
cdc_an a_n ta_n 10p
cdc_bp b_p tb_p 10p
cdc_bn b_n tb_n 10p
rta_p ta_p 0 50
rta_n ta_n 0 50
rtb_p tb_p 0 50
rtb_n tb_n 0 50"""

OUTPUT_LOADS = """xload_ip i_p port_load
xload_in i_n port_load
xload_qp q_p port_load
xload_qn q_n port_load"""

# input buffer and tap with the core for bias; the splitter is a resistor of its design impedance,
# or of half of it for the second point of the buffer's output impedance
FRONT = f"""{SUPPLY}
.param pin=-3 rsplit=50
xsource in_p in_n carrier pin={{pin}}
xin in_p in_n o_p o_n vb_in vcas vcc 0 inbuf
xtap o_p o_n tap vb_tap vcas vcc 0 tapbuf
xload_tap tap port_load
rsplit_p o_p 0 {{rsplit}}
rsplit_n o_n 0 {{rsplit}}
xcore a_p a_n b_p b_n i_p i_n q_p q_n iref iref vb_in vb_tap vcas vcc 0 buffers
{TERMINATED_SPLITTER_PORTS}
{OUTPUT_LOADS}
iin_p 0 in_p dc 0 ac 0
iin_n in_n 0 dc 0 ac 0
io_p 0 o_p dc 0 ac 0
io_n o_n 0 dc 0 ac 0
itap 0 tap dc 0 ac 0"""

# both splitters into the core with the wires between them, driven from 50 ohm behind a dc
# block in the input buffer's place
SPLIT = f"""{SUPPLY}
.param pin=-2
xsource so_p so_n carrier pin={{pin}}
vmo_p so_p mo_p dc 0
vmo_n so_n mo_n dc 0
cdc_op mo_p o_p 10p
cdc_on mo_n o_n 10p
xsplit_p o_p a_p b_p 0 wilk
xsplit_n o_n a_n b_n 0 wilk
xwires o_p o_n a_p a_n b_p b_n 0 wires
xcore a_p a_n b_p b_n i_p i_n q_p q_n iref iref vb_in vb_tap vcas vcc 0 buffers
{OUTPUT_LOADS}
io_p 0 o_p dc 0 ac 0
io_n o_n 0 dc 0 ac 0
ia_p 0 a_p dc 0 ac 0"""

# the core with its coils, each copy driven from 50 ohm behind a dc block
CORE = f"""{SUPPLY}
.param pin=-7
xsource_i sa_p sa_n carrier pin={{pin}}
xsource_q sb_p sb_n carrier pin={{pin}}
cdc_ap sa_p a_p 10p
cdc_an sa_n a_n 10p
cdc_bp sb_p b_p 10p
cdc_bn sb_n b_n 10p
xcore a_p a_n b_p b_n i_p i_n q_p q_n iref iref vb_in vb_tap vcas vcc 0 buffers
{OUTPUT_LOADS}
ia_p 0 a_p dc 0 ac 0
ia_n a_n 0 dc 0 ac 0
ib_p 0 b_p dc 0 ac 0
ib_n b_n 0 dc 0 ac 0
iout_p 0 i_p dc 0 ac 0
iout_n i_n 0 dc 0 ac 0"""


class RunError(RuntimeError):
    pass


def ac_run(sources, vectors, name):
    lines = [f"alter @{source}[acmag] = 1" for source in sources]
    lines += [SWEEP, f"write {name}.raw {' '.join(vectors)}"]
    lines += [f"alter @{source}[acmag] = 0" for source in sources]
    return lines


def level_runs(levels, prefix, vectors, trans):
    lines = []
    for index, (level, tran) in enumerate(zip(levels, trans)):
        lines += [f"alterparam pin={level}", "reset", tran, f"write {prefix}_{index}.raw {' '.join(vectors)}"]
    return lines


def deck(title, header, netlist, root, body, control, osdi=None):
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {os.path.join(root, 'spice', 'notary_feed.spice')}",
             f".include {os.path.join(root, 'benches', 'fixture.spice')}", body, ".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def bench_circuit(root, name="transient.spice"):
    """The circuit lines of the transient benches at -3 dBm, their includes and control left out."""
    with open(os.path.join(root, "benches", name)) as handle:
        text = handle.read().splitlines()
    circuit = [line for line in text[:text.index(".control")] if not line.lower().startswith(".include ")]
    return [".param pin=-3 lines=1"] + circuit


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    if done.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise RunError(f"ngspice failed on {name}.sp, see {folder}/{name}.log")


def simulate_all(folder, decks):
    """Independent decks, (name, text) pairs, WORKERS at a time in the order given; the first
    failure stops those not yet started and is raised once the running ones end."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(simulate, folder, name, text) for name, text in decks]
        try:
            for run in runs:
                run.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def read(folder, name):
    return raw.read(os.path.join(folder, f"{name}.raw"))


def at_carrier(frequency, values):
    return complex(np.interp(CARRIER_HZ, frequency, values.real) + 1j * np.interp(CARRIER_HZ, frequency, values.imag))


def load_admittance(frequency, ohms=LOAD_OHMS, farads=LOAD_FARADS):
    return 1.0 / ohms + 2j * math.pi * frequency * farads


def read_front(folder):
    levels = [read(folder, f"front_{index}") for index in range(len(FRONT_DBM))]
    operating = levels[FRONT_DBM.index(OPERATING_DBM)]
    vin = post.carrier(operating, "v(in_p)", "v(in_n)")
    source = post.carrier(operating, "v(xsource.sp)", "v(xsource.sn)")
    result = {
        "vin": np.array([post.carrier(vectors, "v(in_p)", "v(in_n)") for vectors in levels]),
        "u50": np.array([post.carrier(vectors, "v(o_p)", "v(o_n)") for vectors in levels]),
        "tap": np.array([post.carrier(vectors, "v(tap)") for vectors in levels]),
        "zin": LOAD_OHMS * vin / (source - vin),
        "u_low": post.carrier(read(folder, "front_low"), "v(o_p)", "v(o_n)"),
        "icc": -post.mean_last_cycles(operating, "i(vvcc)"),
        "viref": post.mean_last_cycles(operating, "v(iref)"),
        "iiref": post.mean_last_cycles(operating, "i(viref)"),
    }

    into_input = read(folder, "front_in")
    frequency = np.real(post.lookup(into_input, "frequency"))
    small_vin = post.lookup(into_input, "v(in_p)") - post.lookup(into_input, "v(in_n)")
    result["frequency"] = frequency
    result["front50"] = (post.lookup(into_input, "v(o_p)") - post.lookup(into_input, "v(o_n)")) / small_vin

    into_output = read(folder, "front_out")
    vo = post.lookup(into_output, "v(o_p)") - post.lookup(into_output, "v(o_n)")
    result["zo"] = 1.0 / (2.0 / vo - 1.0 / SPLITTER_OHMS)

    into_tap = read(folder, "front_tap")
    result["ztap"] = 1.0 / (1.0 / post.lookup(into_tap, "v(tap)") - load_admittance(frequency))
    return result


def read_split(folder):
    levels = [read(folder, f"split_{index}") for index in range(len(SPLIT_DBM))]
    common = np.array([post.carrier(vectors, "v(o_p)", "v(o_n)") for vectors in levels])
    ports = np.array([post.carrier(vectors, "v(a_p)", "v(a_n)") for vectors in levels])
    current = np.array([post.carrier(vectors, "i(vmo_p)") for vectors in levels])
    result = {"u": common, "zw_large": common / 2 / current, "t_large": ports / common}

    into_common = read(folder, "split_o")
    frequency = np.real(post.lookup(into_common, "frequency"))
    vo = post.lookup(into_common, "v(o_p)") - post.lookup(into_common, "v(o_n)")
    va = post.lookup(into_common, "v(a_p)") - post.lookup(into_common, "v(a_n)")
    termination = LOAD_OHMS + 1.0 / (2j * math.pi * frequency * DC_BLOCK)
    into_port = read(folder, "split_iso")
    isolation = post.lookup(into_port, "v(b_p)") / post.lookup(into_port, "v(a_p)")
    result.update({
        "frequency": frequency,
        "zw": 1.0 / (2.0 / vo - 1.0 / termination),
        "t": va / vo,
        "iso": abs(at_carrier(frequency, isolation)),
    })
    return result


def by_level(amplitudes, values, amplitude):
    """A complex value of the split runs at a carrier amplitude, between their levels."""
    order = np.argsort(np.abs(amplitudes))
    x, y = np.abs(amplitudes)[order], values[order]
    return complex(np.interp(amplitude, x, y.real) + 1j * np.interp(amplitude, x, y.imag))


def interface(u50, zo, split):
    """The input buffer's output moved from its 50 ohm test load onto the splitters, whose input
    impedance follows the carrier level."""
    u = u50
    for _ in range(ITERATIONS):
        zw = by_level(split["u"], split["zw_large"], abs(u))
        u = u50 * zw * (SPLITTER_OHMS + zo) / (SPLITTER_OHMS * (zw + zo))
    return u


def read_core(folder):
    """The core's runs, its lowest level first, and the split runs after them as further points."""
    levels = [read(folder, f"core_{index}") for index in range(len(CORE_DBM))]
    levels += [read(folder, f"split_{index}") for index in range(len(SPLIT_DBM))]
    result = {
        "a_i": np.array([post.carrier(vectors, "v(a_p)", "v(a_n)") for vectors in levels]),
        "a_q": np.array([post.carrier(vectors, "v(b_p)", "v(b_n)") for vectors in levels]),
        "v_i": np.array([post.carrier(vectors, "v(i_p)", "v(i_n)") for vectors in levels]),
        "v_q": np.array([post.carrier(vectors, "v(q_p)", "v(q_n)") for vectors in levels]),
        "icc": np.array([-post.mean_last_cycles(vectors, "i(vvcc)") for vectors in levels]),
    }

    into_inputs = read(folder, "core_in")
    frequency = np.real(post.lookup(into_inputs, "frequency"))
    va = post.lookup(into_inputs, "v(a_p)") - post.lookup(into_inputs, "v(a_n)")
    result["frequency"] = frequency
    result["c"] = (post.lookup(into_inputs, "v(i_p)") - post.lookup(into_inputs, "v(i_n)")) / va

    into_output = read(folder, "core_out")
    vout = post.lookup(into_output, "v(i_p)") - post.lookup(into_output, "v(i_n)")
    # the two loads of a copy in series: 100 ohm and 10 ff
    result["zout"] = 1.0 / (1.0 / vout - load_admittance(frequency, 2 * LOAD_OHMS, LOAD_FARADS / 2))
    result["rev"] = abs(at_carrier(frequency, (post.lookup(into_output, "v(a_p)") - post.lookup(into_output, "v(a_n)")) / vout))
    return result


def parameters(front, split, core):
    """The model's parameters from the three block runs."""
    frequency = front["frequency"]
    if not (np.allclose(frequency, split["frequency"]) and np.allclose(frequency, core["frequency"])):
        raise fit.FitError("the block runs sweep different frequencies")
    values = {"fc": CARRIER_HZ, "cblock": PORT_BLOCK}
    values["rin"], values["cin"], values["lin"] = fit.port(front["zin"], CARRIER_HZ, PORT_BLOCK)

    # the buffer's output impedance at the operating level, from its two loads
    index = FRONT_DBM.index(OPERATING_DBM)
    ratio = front["u50"][index] / front["u_low"]
    zo = SPLITTER_OHMS * (ratio - 1.0) / (SPLITTER_OHMS / LOW_OHMS - ratio)
    u = np.array([interface(value, zo, split) for value in front["u50"]])
    weights = [1.0 if SPECIFIED_DBM[0] <= level <= SPECIFIED_DBM[1] else OUTSIDE_WEIGHT for level in FRONT_DBM]
    values["gf"], values["usat"], front_error = fit.compression(front["vin"], u, weights, index)

    # tap, volts behind rtap per volt at the splitter input of its own run
    port = fit.port(at_carrier(frequency, front["ztap"]), CARRIER_HZ, PORT_BLOCK)
    values["rtap"], values["ctap"], values["ltap"] = port
    tap_drive = front["tap"] * port[0] * (fit.port_admittance(CARRIER_HZ, *port, PORT_BLOCK) + load_admittance(CARRIER_HZ))
    values["gt"], values["tsat"], tap_error = fit.compression(front["u50"], tap_drive, weights, index)

    values["t"] = abs(by_level(split["u"], split["t_large"], abs(u[index])))
    values["iso"] = split["iso"]
    values["rev"] = core["rev"]

    # output buffers, differential volts behind rout per volt at their splitter port
    port = fit.port(at_carrier(frequency, core["zout"]) / 2, CARRIER_HZ, PORT_BLOCK)
    values["rout"], values["cout"], values["lout"] = port
    loaded = port[0] * (fit.port_admittance(CARRIER_HZ, *port, PORT_BLOCK) + load_admittance(CARRIER_HZ))
    y_i, y_q = core["v_i"] * loaded, core["v_q"] * loaded
    drive = np.sqrt(np.abs(core["a_i"] * core["a_q"]))
    specified = [values["t"] * abs(u[FRONT_DBM.index(level)]) for level in SPECIFIED_DBM]
    weights = [1.0 if 0.9 * specified[0] <= level <= 1.1 * specified[1] else OUTSIDE_WEIGHT for level in drive]
    values["g"], values["ysat"], core_error = fit.compression(drive, np.sqrt(np.abs(y_i * y_q)), weights)
    operating = values["t"] * abs(u[index])
    nearest = int(np.argmin(np.abs(drive - operating)))
    ratio = (y_i[nearest] / core["a_i"][nearest]) / (y_q[nearest] / core["a_q"][nearest])
    values["imbalance"] = 20 * math.log10(abs(ratio))
    values["phase"] = math.degrees(np.angle(ratio))

    # resonance: the cascade's shape without the model's own output divider
    divider = 1.0 / (port[0] * (fit.port_admittance(frequency, *port, PORT_BLOCK) + load_admittance(frequency)))
    small = front["zo"]
    correction = split["zw"] * (SPLITTER_OHMS + small) / (SPLITTER_OHMS * (split["zw"] + small))
    shape = front["front50"] * correction * split["t"] * core["c"] / divider
    band = (frequency >= RESONANCE_HZ[0]) & (frequency <= RESONANCE_HZ[1])
    values["f0"], values["q"], _, resonance_error = fit.band_pass(frequency[band], shape[band])

    values["icc"] = front["icc"] + core["icc"][nearest] - core["icc"][0]
    values["riref"] = front["viref"] / front["iiref"]
    errors = {"front": front_error, "tap": tap_error, "core": core_error, "resonance": resonance_error}
    return values, errors


def model_card(name, values):
    return f".model {name} notary_feed " + " ".join(f"{key}={value:.6g}" for key, value in values.items())


def block_decks(root, header, netlist):
    saved = "v(in_p) v(in_n) v(o_p) v(o_n) v(a_p) v(a_n) v(b_p) v(b_n) v(i_p) v(i_n) v(q_p) v(q_n) v(tap)"
    core = ["v(a_p)", "v(a_n)", "v(b_p)", "v(b_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "i(vvcc)"]
    front = ["v(in_p)", "v(in_n)", "v(xsource.sp)", "v(xsource.sn)", "v(o_p)", "v(o_n)", "v(tap)", "v(iref)", "i(vvcc)", "i(viref)"]
    # the level below the specified range warms the units too little to need the longer run
    trans = [BLOCK_TRAN if level < SPECIFIED_DBM[0] else FRONT_TRAN for level in FRONT_DBM]
    control = [f"save {saved} v(xsource.sp) v(xsource.sn) v(iref) i(vvcc) i(viref)"]
    control += level_runs(FRONT_DBM, "front", front, trans)
    control += ac_run(["iin_p", "iin_n"], ["v(in_p)", "v(in_n)", "v(o_p)", "v(o_n)"], "front_in")
    control += ac_run(["io_p", "io_n"], ["v(o_p)", "v(o_n)"], "front_out")
    control += ac_run(["itap"], ["v(tap)"], "front_tap")
    control += [f"alterparam rsplit={LOW_OHMS:g}", f"alterparam pin={OPERATING_DBM}", "reset", FRONT_TRAN,
                f"write front_low.raw {' '.join(front)}"]
    decks = [("front", deck("front: input buffer and tap", header, netlist, root, FRONT, control))]

    control = [f"save {saved} i(vvcc)"]
    control += level_runs(CORE_DBM, "core", core, [BLOCK_TRAN] * len(CORE_DBM))
    control += ac_run(["ia_p", "ia_n", "ib_p", "ib_n"], ["v(a_p)", "v(a_n)", "v(i_p)", "v(i_n)"], "core_in")
    control += ac_run(["iout_p", "iout_n"], ["v(a_p)", "v(a_n)", "v(i_p)", "v(i_n)"], "core_out")
    decks.append(("core", deck("core: both output buffers", header, netlist, root, CORE, control)))

    control = [f"save {saved} i(vmo_p) i(vvcc)"]
    control += level_runs(SPLIT_DBM, "split", ["v(o_p)", "v(o_n)", *core, "i(vmo_p)"], [BLOCK_TRAN] * len(SPLIT_DBM))
    control += ac_run(["io_p", "io_n"], ["v(o_p)", "v(o_n)", "v(a_p)", "v(a_n)"], "split_o")
    control += ac_run(["ia_p"], ["v(a_p)", "v(b_p)"], "split_iso")
    decks.append(("split", deck("split: both splitters into the core", header, netlist, root, SPLIT, control)))
    return decks


def whole_deck(root, header, netlist):
    circuit = "\n".join(bench_circuit(root))
    control = [f"save {' '.join(OUTPUTS)}", TRAN, f"write whole.raw {' '.join(OUTPUTS)}"]
    return "whole", deck("whole circuit at 58 GHz, -3 dBm", header, netlist, root, circuit, control)


def model_runs(folder, root, header, netlist, card):
    """The model at 58 GHz and -3 dBm, and over the flatness grid: copy powers at each."""
    osdi = os.path.join(folder, "notary_feed.osdi")
    compiled = subprocess.run(["openvaf", os.path.join(root, "model", "notary_feed.va"), "-o", osdi],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.exists(osdi):
        raise RunError(f"openvaf failed: {compiled.stdout}{compiled.stderr}")
    circuit = "\n".join(bench_circuit(root))
    modelled = re.sub(r"(?m)^xdut (.*) notary_feed lines=\S+$", r"ndut \1 notary_feed_fit", circuit)
    modelled = re.sub(r"(?m)^(xsource in_p in_n carrier) pin=\S+", r"\1 pin={pc} f={fc}", modelled)
    if "ndut" not in modelled or "{fc}" not in modelled:
        raise RunError("the tran bench's circuit has no xdut or xsource line to replace")
    grid = [(frequency, level) for frequency in FLAT_HZ for level in FLAT_DBM]
    control = [f"save {' '.join(OUTPUTS)}", TRAN, f"write model.raw {' '.join(OUTPUTS)}"]
    for index, (frequency, level) in enumerate(grid):
        control += [f"alterparam fc={frequency:.6g}", f"alterparam pc={level}", "reset", TRAN,
                    f"write flat_{index}.raw {' '.join(OUTPUTS)}"]
    body = f"{card}\n.param fc=58e9 pc=-3\n{modelled}"
    simulate(folder, "model", deck("model at 58 GHz, -3 dBm, and across the band", header, netlist, root, body, control, osdi))
    flat = [post.copies(read(folder, f"flat_{index}"), frequency) for index, (frequency, _) in enumerate(grid)]
    return post.copies(read(folder, "model")), flat


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        # longest first
        front, core, split = block_decks(root, header, netlist)
        simulate_all(folder, [front, whole_deck(root, header, netlist), core, split])
        values, errors = parameters(read_front(folder), read_split(folder), read_core(folder))
        card = model_card("notary_feed_fit", values)
        with open(os.path.join(folder, "notary_feed_fit.spice"), "w") as handle:
            handle.write(card + "\n")
        transistors = post.copies(read(folder, "whole"))
        model, flat = model_runs(folder, root, header, netlist, card)
    except (RunError, fit.FitError, raw.RawError, spectrum.SpectrumError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    weakest = min(post.COPIES, key=lambda name: transistors[name])
    spread = max(max(powers[name] for powers in flat) - min(powers[name] for powers in flat) for name in post.COPIES)
    print(f"pout_error_db = {model[weakest] - transistors[weakest]:.6g}")
    print(f"flatness_db = {spread:.6g}")
    print(f"pout_model_dbm = {model[weakest]:.6g}")
    print(f"pout_transistors_dbm = {transistors[weakest]:.6g}")
    print(f"tap_error_db = {model['tap'] - transistors['tap']:.6g}")
    print(f"f0_ghz = {values['f0'] / 1e9:.6g}")
    print(f"q = {values['q']:.6g}")
    print(f"fit_error_db = {max(errors.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
