"""Block decks of the model and the readers of their output."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ModelError
from .band import UNITS, BandModel, Ring, Source, load_from_runs

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
CORE_CODES = (0, 7, 15)
RING_NETS = ("p1", "n1", "p2", "n2", "p", "n")
STAGE_CELLS = ("lo_core_unit", "lo_core_stage", "lo_core_dummy")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


@dataclass
class Setup:
    """Where one corner's block runs find their models and cells, and where they run."""

    header: Path
    netlist: Path
    cells: Path
    vdd: float
    folder: Path
    timeout: int = 600


# Deck pieces

def band_sources(code):
    """DC band lines for a fixed code: BAND[k] high for k below code."""
    return "\n".join(f"vb{k} band{k} 0 {{code > {k} ? vdd : 0}}" for k in range(UNITS)) + f"\n.param code={code}\n"


def subckt(text, name):
    """The text of one subcircuit, or None when text does not define it."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    return match[0] if match else None


def stage_cells(setup):
    """Stage, unit and buffer copy of the core from the netlist, or from the schematic where the netlist is flat.

    A unit taken from the schematic gets the drawn plates' own capacitance to ground, which
    sets how much of an off unit the ring still sees at its frequency.
    """
    netlist = setup.netlist.read_text()
    schematic = setup.cells.read_text()
    plate = plate_ff(netlist)
    texts = []
    for name in STAGE_CELLS:
        if subckt(netlist, name):
            continue
        body = subckt(schematic, name)
        if body is None:
            raise ModelError(f"{setup.cells} does not define {name}")
        if name == "lo_core_unit" and plate > 0:
            head, end = body.rsplit("\n", 1)
            body = f"{head}\ncplatea PA VSS {plate:.4f}f\ncplateb PB VSS {plate:.4f}f\n{end}"
        texts.append(body)
    return "\n".join(texts) + "\n"


def spice_value(text):
    """A SPICE number with its scale suffix (5f, 1.2e-14, 3meg), or None when it is not a number."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def core_capacitors(netlist_text):
    """Both ends (lower case) and value (F) of each capacitor line inside lo_core."""
    body = subckt(netlist_text, "lo_core") or ""
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("c"):
            value = spice_value(fields[3])
            if value is not None:
                yield fields[1].lower(), fields[2].lower(), value


def plate_ff(netlist_text):
    """Mean extracted capacitance of a unit's switch plate in fF, less its coupling to the ring node."""
    plates = {}
    for first, second, value in core_capacitors(netlist_text):
        for here, there in ((first, second), (second, first)):
            if re.fullmatch(r"xu\d+_\d+_p[ab]", here) and there not in RING_NETS:
                plates[here] = plates.get(here, 0.0) + value * 1e15
    return sum(plates.values()) / len(plates) if plates else 0.0


def wiring_ff(netlist_text, nets=RING_NETS):
    """Extracted capacitance on each ring net in fF, every capacitor that touches the net counted once."""
    totals = {net: 0.0 for net in nets}
    for first, second, value in core_capacitors(netlist_text):
        for terminal in (first, second):
            if terminal in totals:
                totals[terminal] += value * 1e15
    return totals


def core_line(core_nets="p n vr vddr"):
    bands = " ".join(f"band{k}" for k in range(UNITS))
    return f"xcore vbp en {bands} {core_nets} vdd 0 lo_core"


def ring_of_stages():
    """Three loaded stages a, b and c closed into a ring, each on its own rail source."""
    lines = [f"v{name} vr{name} 0 {{vring}}" for name in "abc"]
    lines += ["xa cp cn ap an vra 0 lo_core_stage",
              "xb ap an bp bn vrb 0 lo_core_stage",
              "xc bp bn cp cn vrc 0 lo_core_stage"]
    for name in "abc":
        positive, negative = f"{name}p", f"{name}n"
        lines += [f"xu{name}{k} {positive} {negative} band{k} vdd 0 lo_core_unit" for k in range(UNITS)]
        lines += [f"xd{name}p {positive} en enb vdd 0 lo_core_dummy",
                  f"xd{name}n {negative} en enb vdd 0 lo_core_dummy",
                  f"cw{name}p {positive} 0 {{cextra}}",
                  f"cw{name}n {negative} 0 {{cextra}}"]
    return "\n".join(lines) + "\n"


def preamble(setup, title):
    return (f"{title}\n.include \"{setup.header}\"\n.include \"{setup.netlist}\"\n"
            f"vdd vdd 0 {{vdd}}\nven en 0 {{vdd}}\nvenb enb 0 0\n")


# Decks

def source_deck(setup, rails, tune_step=0.1):
    """DC run of the V2I into the ring source, with the source's drain held at each rail."""
    low, high, step = rails
    return (preamble(setup, "Ring source current against tune and rail")
            + band_sources(0)
            + "vtune vtune 0 0.9\nvrail vr 0 1.4\nvsense vdd vddr 0\n"
            + "xv2i vtune en vbp vdd 0 lo_v2i\n" + core_line() + "\n"
            + f".control\nset noaskquit\ndc vtune 0.5 1.3 {tune_step} vrail {low:.4f} {high:.4f} {step:.4f}\n"
            + "let isrc = i(vsense)\nlet k = 0\nwhile k < length(isrc)\n"
            + "  let vt = v(vtune)[k]\n  let vrl = v(vr)[k]\n  let is = isrc[k]\n"
            + "  echo \"source $&vrl $&vt $&is\"\n  let k = k + 1\nend\nrusage time\n.endc\n.end\n")


def load_deck(setup, frequencies):
    """AC run of the drawn core's output node and of the stage ring's node c, both with the ring off."""
    low, high, points = frequencies
    return (preamble(setup, "Ring node capacitance, ring off") + stage_cells(setup)
            + band_sources(0) + ".param vring=0 cextra=0\n"
            + "vbp vbp 0 {vdd}\nvrail vr 0 0\n"
            + core_line("p n vr vdd") + "\nxbuf p n en ck ckb vdd 0 lo_buffer\n"
            + ring_of_stages()
            + "ipc 0 p dc 0 ac 1\ninc 0 n dc 0 ac 1 180\nips 0 cp dc 0 ac 1\nins 0 cn dc 0 ac 1 180\n"
            + ".control\nset noaskquit\nforeach code 0 15\n  alterparam code=$code\n  reset\n"
            + f"  ac dec {points} {low:.4g} {high:.4g}\n"
            + "  let ccore = imag(1/v(p))/(2*pi*frequency)\n"
            + "  let cstage = imag(1/v(cp))/(2*pi*frequency)\n"
            + "  let k = 0\n  while k < length(frequency)\n"
            + "    let fr = real(frequency[k])\n    let cc = ccore[k]\n    let cs = cstage[k]\n"
            + "    echo \"load $code $&fr $&cc $&cs\"\n    let k = k + 1\n  end\n"
            + "  destroy all\nend\nrusage time\n.endc\n.end\n")


def delay_deck(setup, rails, extra_f, guess_s):
    """Transient of three loaded stages closed into a ring at a held rail, at codes 0 and 15.

    The stage delay is a sixth of the period. A chain of stages driven from a pulse source
    ran about 6% fast at tt, because its measured stage never saw the ring's own edges, so
    the stages are closed into a loop and only their rail is held.
    """
    control = ["set noaskquit", f"let per = {guess_s:.6e}"]
    for code in (0, UNITS):
        control += [f"alterparam code={code}", f"alterparam cextra={extra_f[code] * 1e-15:.6e}"]
        if code:
            control.append("let per = 1.5*per")
        for rail in rails:
            control += [f"alterparam vring={rail:.4f}", "reset", "let tstop = 10*per + 2n",
                        "tran 2p $&tstop 0 5p uic",
                        "meas tran t1 when v(dc)=0 rise=3", "meas tran t2 when v(dc)=0 rise=6",
                        "meas tran ia avg i(va) from=t1 to=t2", "meas tran ib avg i(vb) from=t1 to=t2",
                        "meas tran ic avg i(vc) from=t1 to=t2",
                        "let per = (t2 - t1)/3", "let td = per/6", "let iring = -(ia + ib + ic)",
                        f"echo \"delay {code} {rail:.4f} $&td $&iring\""]
    return (preamble(setup, "Delay of one loaded stage in a ring of three") + stage_cells(setup)
            + band_sources(0) + ".param vring=1.4 cextra=0\n"
            + ring_of_stages()
            + "bdc dc 0 v=v(cp)-v(cn)\n"
            + ".ic v(ap)={vring} v(an)=0 v(bp)=0 v(bn)={vring} v(cp)={vring} v(cn)=0\n"
            + ".control\n" + "\n".join(control) + "\nrusage time\n.endc\n.end\n")


def core_deck(setup, lines_include, codes=CORE_CODES, tune=0.9, start_s=8e-9, stop_s=17e-9):
    """Whole core at a few codes and one tune voltage, each code from its own enable kick."""
    body = ["set noaskquit"]
    for code in codes:
        body += [f"alterparam code={code}", "reset", "run"]
        body += [f"meas tran t{rise} when v(ck)=vhalf rise={rise} td={start_s:.3e}" for rise in (1, 4, 7)]
        body += [f"meas tran iring avg i(vring) from={start_s:.3e} to=t7",
                 f"meas tran vrail avg v(vr) from={start_s:.3e} to=t7",
                 f"echo \"core {code} $&t1 $&t4 $&t7 $&iring $&vrail\"", "destroy all"]
    bands = " ".join(f"band{k}" for k in range(UNITS))
    return ("Core at band centre\n"
            f".include \"{setup.header}\"\n.include \"{setup.netlist}\"\n.include \"{lines_include}\"\n"
            ".param code=0\n.csparam vhalf={vdd/2}\nvdd vdd 0 {vdd}\n"
            "ven ena 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)\n"
            "xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2\n"
            f"xlines vdd {bands} band_lines code={{code}}\n"
            f"vtune vts 0 {tune}\nxrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21\n"
            "xv2i vtune en vbp vdd 0 lo_v2i\nvring vdd vddr 0\n"
            + core_line() + "\nxbuf p n en ck ckb vdd 0 lo_buffer\nxdiv ck ckb i ib q qb vdd 0 lo_div2\n"
            f".save v(ck) v(vr) i(vring)\n.tran 5p {stop_s:.3e} 0 10p\n"
            ".control\n" + "\n".join(body)
            + "\nrusage time\n.endc\n.end\n")


def v2i_with_probes(setup):
    """The V2I of the netlist with a probe beside each resistor: a G source across it, driven by a 1 Ohm resistor.

    The 1 Ohm resistor's thermal voltage puts a current of 4kT x 1 A^2/Hz across the kit
    resistor, so each probe's noise contribution is 4kT times that resistor's gain squared.
    The probes carry no DC current.
    """
    body = subckt(setup.netlist.read_text(), "lo_v2i")
    if body is None:
        raise ModelError(f"{setup.netlist} does not define lo_v2i")
    lines, names = [], []
    for line in body.splitlines():
        lines.append(line)
        fields = line.split()
        if fields and "res_high_po" in line.lower() and fields[0].lower().startswith("x"):
            name = fields[0].lower()
            names.append(name)
            lines += [f"rz{name} z{name} 0 1", f"gz{name} {fields[1]} {fields[2]} z{name} 0 1"]
    text = re.sub(r"(?im)^\.subckt\s+lo_v2i\b", ".subckt lo_v2i_probed", "\n".join(lines), count=1)
    return text + "\n", names


def v2i_resistors(setup):
    """Instance, width and length of each res_high_po in the V2I."""
    body = subckt(setup.netlist.read_text(), "lo_v2i") or ""
    found = []
    for line in body.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower().startswith("x") and "res_high_po" in line.lower():
            sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise ModelError(f"V2I resistor without w and l: {line.strip()!r}")
            found.append((fields[0].lower(), sizes["w"], sizes["l"]))
    if not found:
        raise ModelError("no res_high_po in lo_v2i")
    return found


def noise_deck(setup, rail, tune, lone_resistors):
    """Noise of the tuning path at 1 MHz and of one stage at its switching point.

    The tuning path is the V2I into the ring source with the source's drain held at the
    operating rail. The stage's outputs are held at its own trip point, found from a copy
    with each output tied to its input, and its inputs at the rail and at 0, as they stand
    when the outputs cross in the ring. OP then carries the nfet's noise and ON the pfet's.
    With the inputs at the trip point as well, the stage read almost silent at ss_cold,
    where the rail is little more than the two thresholds.
    """
    probed, _ = v2i_with_probes(setup)
    lone = []
    for index, (width, length) in enumerate(lone_resistors):
        lone += [f"vlz{index} lz{index} 0 0.1",
                 f"xlr{index} lz{index} lr{index} 0 sky130_fd_pr__res_high_po w={width} l={length}",
                 f"vls{index} lr{index} 0 0"]
    control = ["set noaskquit", "op", "let vm = v(tp)", "echo \"trip $&vm\"",
               "alter vsop dc = $&vm", "alter vson dc = $&vm",
               "noise v(sense) vtune lin 1 1e6 1e6 1", "print all", "destroy all",
               "noise v(ssop) vsip lin 1 1e8 1e8", "echo \"stage op $&onoise_spectrum\"",
               "destroy all",
               "noise v(sson) vsip lin 1 1e8 1e8", "echo \"stage on $&onoise_spectrum\"",
               "destroy all"]
    if lone_resistors:
        control.append("op")
    for index in range(len(lone_resistors)):
        control += [f"let r = 0.1/i(vls{index})", f"echo \"lone {index} $&r\""]
    return (preamble(setup, "Noise of the tuning path and of one stage") + stage_cells(setup) + probed
            + band_sources(0)
            + f"vtune vtune 0 dc {tune} ac 1\nvrail vr 0 {rail:.4f}\nvsense vdd vddr 0\nhsense sense 0 vsense 1\n"
            + "xv2i vtune en vbp vdd 0 lo_v2i_probed\n" + core_line() + "\n"
            + f"vst vst 0 {rail:.4f}\nxtrip tp tn tp tn vst 0 lo_core_stage\n"
            + f"vsip sip 0 dc {rail:.4f} ac 1\nvsin sin 0 0\nvsop hop 0 0.7\nvson hon 0 0.7\n"
            + "vmop sop hop 0\nvmon son hon 0\nhsop ssop 0 vmop 1\nhson sson 0 vmon 1\n"
            + "xnoisy sip sin sop son vst 0 lo_core_stage\n"
            + "\n".join(lone) + "\n"
            + ".control\n" + "\n".join(control) + "\nrusage time\n.endc\n.end\n")


# Running

def run(setup, name, text):
    """Write a deck into the setup's folder, run ngspice in batch and return its log."""
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / ".spiceinit").write_text(SPICEINIT)
    deck = setup.folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True,
                                text=True, timeout=setup.timeout)
    except FileNotFoundError as error:
        raise ModelError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name}: ngspice ran past {setup.timeout} s") from error
    log = result.stdout + result.stderr
    (setup.folder / f"{name}.log").write_text(log)
    if result.returncode:
        raise ModelError(f"{name}: ngspice exit {result.returncode}, see {setup.folder / (name + '.log')}")
    return log


# Readers

def _rows(log, word, count):
    """Numbers of every line that starts with word, each line holding exactly count numbers."""
    rows = []
    pattern = re.compile(rf"^{word}((?:\s+{NUMBER}){{{count}}})\s*$")
    for line in log.splitlines():
        if not line.startswith(word + " "):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ModelError(f"garbled {word} line: {line.strip()!r}")
        rows.append([float(value) for value in match[1].split()])
    if not rows:
        raise ModelError(f"no {word} lines in the block run's log")
    return np.array(rows)


def read_source(log):
    """Ring source current on a grid: rails (V), tunes (V) and current[rail, tune] (A)."""
    rows = _rows(log, "source", 3)
    rails = np.unique(np.round(rows[:, 0], 6))
    tunes = np.unique(np.round(rows[:, 1], 6))
    if len(rows) != len(rails) * len(tunes) or len(rails) < 3 or len(tunes) < 3:
        raise ModelError(f"source grid is incomplete: {len(rows)} points for {len(rails)} rails by {len(tunes)} tunes")
    current = np.full((len(rails), len(tunes)), np.nan)
    for rail, tune, value in rows:
        current[np.searchsorted(rails, round(rail, 6)), np.searchsorted(tunes, round(tune, 6))] = value
    if np.isnan(current).any() or (current <= 0).any():
        raise ModelError("source current missing or not positive at some grid point")
    return rails, tunes, current


def read_load(log):
    """Node capacitance (F) of the drawn core and of the stage chain, by code, against frequency."""
    rows = _rows(log, "load", 4)
    result = {}
    for code in (0, UNITS):
        picked = rows[rows[:, 0] == code]
        if len(picked) < 2:
            raise ModelError(f"no load lines for code {code}")
        if (picked[:, 2:] <= 0).any():
            raise ModelError(f"code {code}: a node capacitance is not positive")
        result[code] = {"frequency": picked[:, 1], "core": picked[:, 2], "stage": picked[:, 3]}
    return result


def read_delay(log, rails):
    """Stage delay (s) and ring current (A) at codes 0 and 15, as arrays over the rails in rising order."""
    rows = _rows(log, "delay", 4)
    result = {}
    for code in (0, UNITS):
        picked = rows[rows[:, 0] == code]
        found = np.round(picked[:, 1], 4)
        if sorted(found) != sorted(np.round(rails, 4)):
            raise ModelError(f"code {code}: delay lines for rails {list(found)}, expected {list(np.round(rails, 4))}")
        picked = picked[np.argsort(picked[:, 1])]
        if (picked[:, 2:] <= 0).any():
            raise ModelError(f"code {code}: a stage delay or current is not positive")
        result[code] = {"delay": picked[:, 2], "current": picked[:, 3]}
    return result


def read_core(log, codes=CORE_CODES):
    """Frequency (Hz), ring current (A) and rail (V) of the whole core, by code.

    The frequency is three periods of CK from the fourth rise after the start time. The
    three periods before them give the settling check.
    """
    rows = _rows(log, "core", 6)
    result = {}
    for code in codes:
        picked = rows[rows[:, 0] == code]
        if len(picked) != 1:
            raise ModelError(f"core: {len(picked)} lines for code {code}")
        _, first, middle, last, current, rail = picked[0]
        if not 0 < first < middle < last or current <= 0 or rail <= 0:
            raise ModelError(f"core code {code}: the ring gave no six full periods in its window")
        result[code] = {"frequency": 3 / (last - middle), "early": 3 / (middle - first),
                        "current": current, "rail": rail}
    return result


def read_noise(log, count):
    """Noise of the tuning path (A/rtHz, total and by device or generator), the stage trip point (V),
    the stage's node noise (A/rtHz at OP and ON) and the resistance (Ohm) of each lone resistor."""
    contributions = {}
    for line in log.splitlines():
        match = re.match(rf"^(onoise\S*) = ({NUMBER})\s*$", line.strip())
        if match:
            contributions[match[1].lower()] = float(match[2])
    if "onoise_spectrum" not in contributions:
        raise ModelError("no tuning-path noise in the block run's log")
    trip = _rows(log, "trip", 1)[0, 0]
    stage = {}
    for line in log.splitlines():
        if line.startswith("stage "):
            match = re.match(rf"^stage (op|on) ({NUMBER})\s*$", line.strip())
            if not match:
                raise ModelError(f"garbled stage line: {line.strip()!r}")
            stage[match[1]] = float(match[2])
    if set(stage) != {"op", "on"} or min(stage.values()) <= 0:
        raise ModelError("stage noise lines missing or not positive")
    lone = _rows(log, "lone", 2) if count else np.zeros((0, 2))
    if len(lone) != count or (lone[:, 1] <= 0).any():
        raise ModelError(f"{len(lone)} lone resistor lines of {count}, or a resistance that is not positive")
    return contributions, trip, stage, lone[:, 1]


# Model from the block runs

PROBE_RAIL_DROP = 0.30
RING_RAIL_STEP = 0.07
# Ring current goes about as the cube of its rail; only the first guess of the rail uses it
RING_CURRENT_POWER = 3.0
SOURCE_RAIL_DROPS = (0.65, 0.05, 0.025)


def ring_runs(setup, name, rails, load):
    """Stage ring at each rail, with the load's added capacitance at codes 0 and 15."""
    log = run(setup, name, delay_deck(setup, rails, load.extra, 0.6e-9))
    delays = read_delay(log, rails)
    return Ring(rails=np.sort(rails), delay={code: d["delay"] for code, d in delays.items()},
                current={code: d["current"] for code, d in delays.items()})


def first_rail(source, probe, tune=0.9):
    """Rail where the source meets a ring whose current goes as a power of its rail from one probe rail."""
    rail0 = float(probe.rails[0])
    current0 = float(np.mean([probe.current[code][0] for code in probe.current]))
    balance = lambda rail: source(tune, rail) - current0 * (rail / rail0) ** RING_CURRENT_POWER
    low, high = float(source.rails[0]), float(source.rails[-1])
    if balance(low) * balance(high) > 0:
        raise ModelError(f"no rail in {low:.3f} to {high:.3f} V balances the source and the probe ring")
    return brentq(balance, low, high, xtol=1e-4)


def build_model(setup, jobs=2):
    """Run the source, load and ring block runs of one corner and return the band model.

    The ring runs twice: once at a probe rail, then at three rails about the rail where
    the source and ring currents meet.
    """
    # Read the wiring that a mean ring node carries beyond P and N
    wiring = wiring_ff(setup.netlist.read_text())
    step_ff = float(np.mean(list(wiring.values())) - np.mean([wiring["p"], wiring["n"]]))
    high, low, step = SOURCE_RAIL_DROPS

    def source():
        log = run(setup, "source", source_deck(setup, (setup.vdd - high, setup.vdd - low, step)))
        return Source(*read_source(log))

    def probe():
        load = load_from_runs(read_load(run(setup, "load", load_deck(setup, (1e8, 1e10, 5)))), step_ff)
        return load, ring_runs(setup, "probe", [round(setup.vdd - PROBE_RAIL_DROP, 4)], load)

    # Run the source grid beside the load and probe runs
    with ThreadPoolExecutor(jobs) as pool:
        source_job = pool.submit(source)
        load, probe_ring = pool.submit(probe).result()
        source_model = source_job.result()

    # Place the ring runs about the rail where source and ring meet
    centre = first_rail(source_model, probe_ring)
    rails = [round(centre + offset, 4) for offset in (RING_RAIL_STEP, 0.0, -RING_RAIL_STEP)]
    return BandModel(source_model, ring_runs(setup, "delay", rails, load), load)
