"""Model bench: one ngspice run of the line fits the model and then writes and
reads an equivalent-time pulse, which the model predicts. Two short runs of
the comparator alone give its noise.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import line  # noqa: E402
import spice  # noqa: E402

NS = 1e-9
EDGE = 0.15

# write and read slots of the line testbenches, in ns
TRACK = 15.0
WRITE_LAG = 0.3
WRITE_SLOT = 16.0
RESET = 15.0
STROBE_GAP = 1.0
SETTLE = 60.0
READ_SLOT = 80.0
READ_HOLD = 79.5

# dc transfer: cell 0 tracks a triangle in the slow range, then in the fast
# range; each level is read on the rising and the falling leg
TRIANGLE_PEAK = 0.6
TRIANGLE_LEAD = 20.0
TRIANGLE_LEG = 170.0
RANGE_SETTLE = 60.0
TRANSFER_LEVELS = np.linspace(-0.5, 0.5, 21)

# cell 0 written at each level and read 20 ns later, then written on a ramp,
# read, and read again after code 64 steps to 65
LEVELS = (0.0, -0.5, -0.25, 0.25, 0.5)
BLOCK_SLOT = 100.0
READ_DELAY = 20.0
RAMP = (-0.45, 0.45, 3.0, 18.0)
INPUT_LEAD = 3.0
CODE_LAG = 2.0
RAMP_SLOT = 170.0

# equivalent-time pulse: repeated every 17 ns against cells strobed every 16 ns
PULSE_PERIOD = 17.0
PULSE_LOW = -0.4
PULSE_HIGH = 0.4
PULSE_SHAPE = ((0.0, 0.0), (3.0, 1.0), (4.0, 1.0), (10.0, 0.0))
FIRST_PHASE = 14.6
FIRST_WRITE = 40.0
CELLS = 16
READS_AFTER = 20.0

FIT_LIMIT_HZ = 4e9
FIT_TOLERANCE_DB = 0.05

# noise run, from the deck's sweep
NOISE_LOW_HZ = 1e3
CELL_CAPACITANCE = 0.5e-12
NOISE_PARTS = ("resistors", "ota", "switches", "rest")
READ_PARTS = ("amplifier", "dac", "core", "rest")


def strobe(events, initial, high):
    """PWL text of a logic line: events are (time in ns, level 0 or 1)."""
    points = [(0.0, initial * high)]
    level = initial
    for time, new in sorted(events):
        points.append((time, level * high))
        points.append((time + EDGE, new * high))
        level = new
    return " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)


def pwl(points):
    return " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)


def segment(points, begin):
    """The PWL points from begin on, led by the value at begin."""
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    later = times > begin
    return (np.concatenate([[begin], times[later]]) * NS,
            np.concatenate([[np.interp(begin, times, values)], values[later]]))


def write_events(start):
    return [(start, 1), (start + TRACK + WRITE_LAG, 0)], [(start, 1), (start + TRACK, 0)]


def read_events(start, hold=READ_HOLD, slot=READ_SLOT):
    """rrst and rd events of a read slot; the value is taken SETTLE after the strobe."""
    strobe_at = start + RESET + STROBE_GAP
    return ([(start + RESET, 0), (start + slot, 1)],
            [(strobe_at, 1), (start + hold, 0)], strobe_at + SETTLE)


def triangles():
    """Input points and fast edge of the two triangles, and the instants at
    which each range's rising and falling legs cross the transfer levels."""
    inputs = [(0.0, 0.0)]
    crossings = {}
    start = TRIANGLE_LEAD
    for name in ("slow", "fast"):
        peak = start + TRIANGLE_LEG
        end = peak + TRIANGLE_LEG
        inputs += [(start, -TRIANGLE_PEAK), (peak, TRIANGLE_PEAK), (end, -TRIANGLE_PEAK)]
        share = (TRANSFER_LEVELS + TRIANGLE_PEAK) / (2 * TRIANGLE_PEAK)
        crossings[name] = (start + share * TRIANGLE_LEG, end - share * TRIANGLE_LEG)
        if name == "slow":
            fast_at = end
            start = end + RANGE_SETTLE
    return inputs, fast_at, crossings, end


def block_schedule():
    """Input points, strobe events and the instants the bench reads, all in ns.

    The triangles, then slots for the levels and the ramp, and then the
    equivalent-time pulse of pulse_schedule.
    """
    inputs, fast_at, crossings, origin = triangles()
    origin += INPUT_LEAD + 2.0
    write, sample, read, reset = [], [], [], []
    tracked, taken = [], []
    slots = len(LEVELS) + 1
    for slot in range(slots):
        start = origin + slot * BLOCK_SLOT
        if slot == slots - 1:
            low, high, begin, end = RAMP
            inputs += [(start - INPUT_LEAD, inputs[-1][1]), (start - INPUT_LEAD + 1, low),
                       (start + begin, low), (start + end, high), (start + end + 1, PULSE_LOW)]
        else:
            inputs += [(start - INPUT_LEAD, inputs[-1][1]), (start - INPUT_LEAD + 1, LEVELS[slot])]
        if slot > 0:
            write.append((start, 1))
            sample.append((start, 1))
        sample.append((start + TRACK, 0))
        write.append((start + TRACK + WRITE_LAG, 0))
        tracked.append(start + TRACK - 0.1)
        if slot == slots - 1:
            slot_length = RAMP_SLOT - READ_DELAY
            resets, reads, at = read_events(start + READ_DELAY, slot_length - 0.5, slot_length)
            code = [(at + CODE_LAG, 1), (start + RAMP_SLOT, 0)]
            taken += [at, at + CODE_LAG + SETTLE]
        else:
            resets, reads, at = read_events(start + READ_DELAY)
            taken.append(at)
        reset += resets
        read += reads
    ramp_start = origin + (slots - 1) * BLOCK_SLOT
    return {"inputs": inputs, "write": write, "sample": sample, "read": read, "reset": reset,
            "code": code, "fast": [(fast_at, 1)], "crossings": crossings, "tracked": tracked,
            "taken": taken, "ramp_begin": ramp_start - INPUT_LEAD - 2.0,
            "ramp_strobe": ramp_start + TRACK, "stop": ramp_start + RAMP_SLOT}


def pulse_schedule(origin=0.0):
    start = origin + FIRST_WRITE + TRACK - FIRST_PHASE
    inputs = [(origin, PULSE_LOW)]
    for index in range(CELLS):
        begin = start + PULSE_PERIOD * index
        inputs += [(begin + time, PULSE_LOW + share * (PULSE_HIGH - PULSE_LOW)) for time, share in PULSE_SHAPE]
    writes = [origin + FIRST_WRITE + WRITE_SLOT * index for index in range(CELLS)]
    first_read = writes[-1] + WRITE_SLOT + READS_AFTER
    reads = [first_read + READ_SLOT * index for index in range(CELLS)]
    stop = reads[-1] + READ_SLOT
    inputs.append((stop, PULSE_LOW))
    return {"inputs": inputs, "writes": writes, "reads": reads, "stop": stop,
            "strobes": [time + TRACK for time in writes]}


def stimulus(blocks, pulse, supply):
    """Sources of the whole run: the block schedule, then the pulse."""
    lines = [f"vdiff diff 0 dc 0 ac 1 pwl({pwl(blocks['inputs'] + pulse['inputs'])})",
             f"vfast fast_source 0 dc {supply:g} pwl({strobe(blocks['fast'], 0, supply)})",
             f"vcode0 code0_source 0 pwl({strobe(blocks['code'], 0, supply)})"]
    resets = list(blocks["reset"])
    for index, (write, read) in enumerate(zip(pulse["writes"], pulse["reads"])):
        writes, samples = write_events(write)
        reset, strobes, _ = read_events(read)
        resets += reset
        initial = 0
        if index == 0:
            writes, samples, strobes = blocks["write"] + writes, blocks["sample"] + samples, blocks["read"] + strobes
            initial = 1
        lines.append(f"vwr{index} wr{index}_source 0 pwl({strobe(writes, initial, supply)})")
        lines.append(f"vsmp{index} smp{index}_source 0 pwl({strobe(samples, initial, supply)})")
        lines.append(f"vrd{index} rd{index}_source 0 pwl({strobe(strobes, 0, supply)})")
    lines.append(f"vrrst rrst_source 0 pwl({strobe(resets, 1, supply)})")
    for name in [f"{kind}{index}" for index in range(CELLS) for kind in ("wr", "smp", "rd")] + ["rrst", "fast", "code0"]:
        lines.append(f"r{name} {name}_source {name} 200")
    return "\n".join(lines)


def probes(netlist):
    """Cell 0 plate nets as the line sees them: flattened in an extracted core."""
    text = Path(netlist).read_text()
    if re.search(r"\bx0_ap\b", text):
        return {"@AP@": "xline.xcore.x0_ap", "@BP@": "xline.xcore.x0_bp",
                "@AN@": "xline.xcore.x0_an", "@BN@": "xline.xcore.x0_bn"}
    return {"@AP@": "xline.xcore.x0.ap", "@BP@": "xline.xcore.x0.bp",
            "@AN@": "xline.xcore.x0.an", "@BN@": "xline.xcore.x0.bn"}


def subcircuit(text, name):
    """Element lines of one subcircuit, continuations joined, in lower case."""
    lines, inside = [], False
    for raw in text.lower().splitlines():
        line = raw.strip()
        if line.startswith(".subckt"):
            inside = line.split()[1] == name
            lines = []
            continue
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith(".ends"):
            return lines
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    raise ValueError(f"no subcircuit {name}")


def cell_switches(netlist):
    """Instances of the core that make up the cell 0 switches. In an extracted
    core these are the transistors with a drain or source on a cell 0 plate,
    and in the schematic the whole of cell 0."""
    text = Path(netlist).read_text()
    elements = subcircuit(text, "bonsam_core")
    if not re.search(r"\bx0_ap\b", text):
        found = {line.split()[0] for line in elements if line.split()[0] == "x0"}
    else:
        plates = {"x0_ap", "x0_bp", "x0_an", "x0_bn"}
        found = set()
        for line in elements:
            fields = [field for field in line.split() if "=" not in field]
            if fields[0].startswith("x") and "fet" in fields[-1] and len(fields) == 6:
                if fields[1] in plates or fields[3] in plates:
                    found.add(fields[0])
    if not found:
        raise ValueError(f"{netlist}: no cell 0 switch in bonsam_core")
    return found


def device_noise(names, values, part_of, parts):
    """Output noise density of each part, from the device columns of a noise
    run. part_of maps a device's name (its type letter, then its path) to
    one of parts. The parts must add up to the run's total."""
    if names[:1] != ["frequency"] or "onoise_spectrum" not in names:
        raise ValueError(f"the noise run has no frequency or onoise_spectrum in {names[:3]}")
    known = set(names)
    power = {part: np.zeros(len(values)) for part in parts}
    for column, name in enumerate(names):
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        # a generator of a device carries the device's name and one more field
        if any(parent != name and parent in known for parent in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0])):
            continue
        device = name[len("onoise") + 1:]
        path = device[2:].split(".") if device[1:2] == "." else [device]
        power[part_of(device[0], path)] += values[:, column] ** 2
    total = values[:, names.index("onoise_spectrum")] ** 2
    summed = sum(power.values())
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise ValueError("the device parts of the noise run do not add up to its total")
    return values[:, 0], {part: np.sqrt(value) for part, value in power.items()}


def noise_parts(names, values, switches):
    """Output noise density at the cell of the write resistors, the OTA, the
    cell 0 switches and the rest, from the device parts of the noise run.

    Every core resistor is a write resistor. Every core transistor other than
    the cell 0 switches counts as OTA, because the idle cells' switches are off.
    """
    def part_of(kind, path):
        if path[:2] != ["xline", "xcore"]:
            return "rest"
        if kind == "r":
            return "resistors"
        if kind == "m":
            return "switches" if path[2] in switches else "ota"
        raise ValueError(f"noise source {kind}.{'.'.join(path)} in the core is neither a resistor nor a transistor")

    frequency, parts = device_noise(names, values, part_of, NOISE_PARTS)
    if not np.all(parts["switches"] > 0):
        raise ValueError("the noise run has no part from the cell 0 switches")
    return frequency, parts


def read_noise_parts(names, values):
    """Output noise density of a read, split into the readout amplifier, the
    trim DAC, the core (the read switches of cell 0 and the bus) and the rest."""
    blocks = {"xread": "amplifier", "xtrim": "dac", "xcore": "core"}
    part_of = lambda kind, path: blocks.get(path[1], "rest") if path[0] == "xline" and len(path) > 2 else "rest"
    frequency, parts = device_noise(names, values, part_of, READ_PARTS)
    if not np.all(parts["amplifier"] > 0):
        raise ValueError("the read noise run has no part from the readout amplifier")
    return frequency, parts


def read_noise(frequency, parts):
    """Integrals of the read noise parts at the output, in uV."""
    terms = {f"read_{part}_uv": 1e6 * math.sqrt(line.integrate_power(frequency, density ** 2))
             for part, density in parts.items()}
    terms["read_uv"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def bus_capacitance(path):
    """Capacitance of each side of the read input bus, in F, from the
    differential voltage that a differential test current of 1 A drives.
    Each side then carries half the voltage, so its admittance is 2 / v."""
    data = spice.read_vectors(path, ["bus"], complex_data=True, least_rows=1)
    if len(data["scale"]) != 1 or not data["scale"][0] > 0:
        raise ValueError(f"{path}: expected one frequency above zero")
    capacitance = float(np.imag(2 / data["bus"][0])) / (2 * math.pi * data["scale"][0])
    if not capacitance > 0:
        raise ValueError(f"{path}: the read input bus shows {capacitance:.3g} F")
    return capacitance


def latch_window(vectors, supply):
    """Integration phase of a decision at zero input: from the instant the tail
    clock rises through half the supply to the first instant at which either
    latch NMOS reaches its threshold. Returns its length in s and the mean
    common mode of the held inputs over it in V."""
    time, clock = vectors["scale"], vectors["clock"]
    drive = np.maximum(vectors["drive_a"], vectors["drive_b"])
    rising = np.flatnonzero((clock[:-1] < supply / 2) & (clock[1:] >= supply / 2))
    if rising.size == 0:
        raise ValueError("the clock does not rise through half the supply")
    start = float(np.interp(supply / 2, clock[rising[0]:rising[0] + 2], time[rising[0]:rising[0] + 2]))
    after = np.flatnonzero(time > start)
    if drive[after[0] - 1] >= 0:
        raise ValueError("a latch NMOS is on before the clock rises")
    crossing = after[np.flatnonzero(drive[after] >= 0)]
    if crossing.size == 0:
        raise ValueError("the latch does not turn on after the clock")
    index = crossing[0]
    end = float(np.interp(0.0, drive[index - 1:index + 1], time[index - 1:index + 1]))
    grid = np.linspace(start, end, 400)
    gate = float(np.mean(np.interp(grid, time, vectors["gate"])))
    return end - start, gate


def comparator_noise(hold, pair, duration, kelvin):
    """Input-referred noise of a decision, in uV: the kT/C that the hold
    capacitors take from their switches, and the input pair's noise averaged
    over the integration phase. hold and pair are (frequency, density)."""
    held = math.sqrt(line.integrate_power(hold[0], hold[1] ** 2))
    integrated = line.integrated_noise(pair[0], pair[1], duration)
    return {"cmp_hold_uv": 1e6 * held, "cmp_hold_ff": 1e15 * 2 * line.BOLTZMANN * kelvin / held ** 2,
            "cmp_integration_ps": 1e12 * duration, "cmp_pair_uv": 1e6 * integrated,
            "cmp_noise_uv": 1e6 * math.hypot(held, integrated)}


def fit_noise(frequency, parts, transfer, kelvin):
    """Noise terms of the model at the cell, with the fitted parameters and
    the noise run's own integrals for comparison, in uV and nV/sqrt(Hz)."""
    bandwidth = transfer.bandwidth()
    level, pole, pole_error = line.fit_noise_shape(frequency, parts["resistors"], transfer, bandwidth, False)
    white, corner, slope, flicker_error = line.fit_noise_shape(frequency, parts["ota"], transfer, bandwidth / 2, True)
    resistors = line.shaped_noise(transfer, level, pole=pole, low=NOISE_LOW_HZ)
    ota = line.shaped_noise(transfer, white, corner=corner, slope=slope, low=NOISE_LOW_HZ)
    switches = math.sqrt(2) * line.thermal_kt_c(CELL_CAPACITANCE, kelvin)
    run = {part: math.sqrt(line.integrate_power(frequency, density ** 2)) for part, density in parts.items()}
    return {
        "noise_temp_c": kelvin - 273.15, "noise_res_nv": 1e9 * level, "noise_res_pole_mhz": pole / 1e6,
        "noise_ota_nv": 1e9 * white, "noise_ota_corner_mhz": corner / 1e6, "noise_ota_slope": slope,
        "noise_fit_err_db": max(pole_error, flicker_error),
        "write_res_uv": 1e6 * resistors, "write_ota_uv": 1e6 * ota, "switch_ktc_uv": 1e6 * switches,
        "write_uv": 1e6 * math.sqrt(resistors ** 2 + ota ** 2 + switches ** 2),
        "run_res_uv": 1e6 * run["resistors"], "run_ota_uv": 1e6 * run["ota"],
        "run_switch_uv": 1e6 * run["switches"], "run_rest_uv": 1e6 * run["rest"],
        "run_write_uv": 1e6 * math.sqrt(sum(value ** 2 for value in run.values())),
    }


def leg_transfer(scale, cell, rising, falling):
    """DC transfer at the levels from the mean of the rising and falling legs,
    which cancels the lag of the write path behind the triangle."""
    up = np.interp(np.asarray(rising) * NS, scale, cell)
    down = np.interp(np.asarray(falling) * NS, scale, cell)
    return line.Curve(TRANSFER_LEVELS, (up + down) / 2)


def fit_blocks(folder, schedule):
    """Model parameters from the block part of the run."""
    parameters = {}
    transfers, curves = {}, {}
    tran = spice.read_vectors(folder / "tran.txt", ["cell", "out"], least_rows=100)
    if tran["scale"][-1] < schedule["stop"] * NS * (1 - 1e-6):
        raise ValueError(f"the transient stops at {tran['scale'][-1]:.4g} s")
    at = lambda vector, times: np.interp(np.asarray(times) * NS, tran["scale"], tran[vector])
    for name in ("fast", "slow"):
        curves[name] = leg_transfer(tran["scale"], tran["cell"], *schedule["crossings"][name])
        ac = spice.read_vectors(folder / f"ac_{name}.txt", ["cell"], complex_data=True, least_rows=40)
        keep = ac["scale"] <= FIT_LIMIT_HZ
        transfer, magnitude = line.fit_response(ac["scale"][keep], ac["cell"][keep], FIT_TOLERANCE_DB)
        transfers[name] = transfer
        gain = curves[name].slope(0.0)
        parameters[f"gain_{name}"] = gain
        parameters[f"loop_gain_{name}"] = line.loop_gain(gain)
        parameters[f"bw_{name}_mhz"] = transfer.bandwidth() / 1e6
        parameters[f"peaking_{name}_db"] = transfer.peaking_db()
        parameters[f"fit_err_{name}_db"] = magnitude
        parameters[f"fit_poles_{name}"] = len(transfer.denominator) - 1

    cells = at("cell", schedule["tracked"])
    reads = at("out", schedule["taken"])
    count = len(LEVELS)
    read, residual = line.fit_read(cells[:count], reads[:count])
    parameters["read_gain"] = float(np.polyval(np.polyder(read), 0.0))
    parameters["read_offset_mv"] = 1000 * float(np.polyval(read, 0.0))
    parameters["read_fit_mv"] = 1000 * residual
    ramp_read, stepped = reads[count], reads[count + 1]
    parameters["lsb_mv"] = 1000 * float(stepped - ramp_read)
    if not parameters["lsb_mv"] > 0:
        raise ValueError(f"code 65 against code 64 moves the read by {parameters['lsb_mv']:.3f} mV")

    times, values = segment(schedule["inputs"], schedule["ramp_begin"])
    delay = line.aperture(transfers["fast"], curves["fast"], read, times, values,
                          schedule["ramp_strobe"] * NS, ramp_read)
    parameters["aperture_ps"] = delay * 1e12
    return parameters, transfers, curves, read, delay


def line_inl(curves, read):
    """INL of each range through the write transfer and the read polynomial."""
    return {name: line.inl_pct(lambda value, curve=curve: np.polyval(read, curve(value)))
            for name, curve in curves.items()}


def compare(folder, schedule, transfer, curve, read, delay):
    tran = spice.read_vectors(folder / "tran.txt", ["cell", "out"], least_rows=100)
    reads = np.array([np.interp((time + RESET + STROBE_GAP + SETTLE) * NS, tran["scale"], tran["out"])
                      for time in schedule["reads"]])
    times = np.array([time for time, _ in schedule["inputs"]]) * NS
    values = np.array([value for _, value in schedule["inputs"]])
    strobes = np.array(schedule["strobes"]) * NS
    keep = times <= strobes.max() + 20 * NS
    predicted = line.predict_reads(transfer, curve, read, delay, times[keep], values[keep], strobes)
    baseline = float(np.polyval(read, curve(PULSE_LOW)))
    amplitude = float(np.polyval(read, curve(PULSE_HIGH))) - baseline
    figures = {
        "peak_err_pct": line.peak_error_pct(reads, predicted, baseline),
        "pulse_rms_err_pct": 100 * float(np.sqrt(np.mean((reads - predicted) ** 2))) / abs(amplitude),
        "pulse_max_err_pct": 100 * float(np.max(np.abs(reads - predicted))) / abs(amplitude),
    }
    return figures, reads, predicted


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        kelvin = 273.15 + float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"{missing} is not set")
    replace = probes(netlist)

    blocks = block_schedule()
    pulse = pulse_schedule(blocks["stop"])
    path = folder / "model_line.sp"
    line_includes = (header, netlist, ROOT / "spice/bonsam_line.spice", ROOT / "benches/line_bias.spice")
    path.write_text(spice.deck(ROOT / "benches/model_line.sp", line_includes,
                         {**replace, "*@stimulus": stimulus(blocks, pulse, supply), "@STOP@": f"{pulse['stop']}n"}))
    cpu = spice.simulate(path)

    # the comparator decks take the common mode of the held inputs from the decision run
    path = folder / "model_latch.sp"
    path.write_text(spice.deck(ROOT / "benches/model_latch.sp", (header, netlist), {}))
    cpu += spice.simulate(path)
    duration, gate = latch_window(
        spice.read_vectors(folder / "latch.txt", ["clock", "gate", "drive_a", "drive_b"], least_rows=100), supply)
    path = folder / "model_comparator.sp"
    path.write_text(spice.deck(ROOT / "benches/model_comparator.sp", (header, netlist), {"@GATE@": f"{gate:.6f}"}))
    cpu += spice.simulate(path)

    parameters, transfers, curves, read, delay = fit_blocks(folder, blocks)

    # the raw files of every device's noise are large, so only the parts are kept
    frequency, parts = noise_parts(*spice.read_raw(folder / "noise.raw"), cell_switches(netlist))
    np.savetxt(folder / "noise.txt", np.column_stack([frequency] + [parts[part] for part in NOISE_PARTS]),
               header="frequency " + " ".join(NOISE_PARTS))
    (folder / "noise.raw").unlink()
    noise = fit_noise(frequency, parts, transfers["fast"], kelvin)

    frequency, parts = read_noise_parts(*spice.read_raw(folder / "read_noise.raw"))
    np.savetxt(folder / "read_noise.txt", np.column_stack([frequency] + [parts[part] for part in READ_PARTS]),
               header="frequency " + " ".join(READ_PARTS))
    (folder / "read_noise.raw").unlink()
    noise.update(read_noise(frequency, parts))
    capacitance = bus_capacitance(folder / "bus.txt")
    noise["read_bus_ff"] = 1e15 * capacitance
    noise["reset_uv"] = 1e6 * line.reset_noise(capacitance, CELL_CAPACITANCE, kelvin)
    noise["output_uv"] = math.sqrt(noise["write_uv"] ** 2 + noise["read_uv"] ** 2 + noise["reset_uv"] ** 2)

    hold = spice.read_vectors(folder / "hold.txt", ["onoise_spectrum"], least_rows=20)
    pair = spice.read_vectors(folder / "pair.txt", ["inoise_spectrum"], least_rows=20)
    noise.update(comparator_noise((hold["scale"], hold["onoise_spectrum"]), (pair["scale"], pair["inoise_spectrum"]),
                                  duration, kelvin))
    noise["cmp_gate_v"] = gate
    noise["decision_uv"] = math.hypot(noise["output_uv"], noise["cmp_noise_uv"])

    inl = line_inl(curves, read)
    figures, reads, predicted = compare(folder, pulse, transfers["fast"], curves["fast"], read, delay)
    with open(folder / "records.txt", "w") as records:
        for index, (value, model) in enumerate(zip(reads, predicted)):
            records.write(f"cell {index} phase {FIRST_PHASE - index:.1f} read {value:.6f} model {model:.6f}\n")

    results = {"inl_pct": max(inl.values()), "inl_fast_pct": inl["fast"], "inl_slow_pct": inl["slow"],
               **figures, **parameters, **noise, "ngspice_cpu_s": cpu}
    for name, value in results.items():
        if not math.isfinite(value):
            sys.exit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
