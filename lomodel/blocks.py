"""Block decks of the model and the readers of their output."""

import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ModelError
from .band import CENTRE_TUNE, UNITS, BandModel, Ring, Sink, load_from_runs

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
CORE_CODES = (0, 7, 15)
# Output node pair of each of the core's stages, as the block decks reach them
CORE_OUTPUTS = {1: ("xcore.p1", "xcore.n1"), 2: ("xcore.p2", "xcore.n2"), 3: ("p", "n")}
# Stage of the stage ring that stands for each of the core's stages
RING_STAGES = {1: "a", 2: "b", 3: "c"}
RING_NETS = ("p1", "n1", "p2", "n2", "p", "n")
STAGE_CELLS = ("lo_core_unit", "lo_core_stage", "lo_core_dummy")
# Pins that the stage ring wires itself; any other pin takes the net it has in lo_core
WIRED_PINS = {"lo_core_stage": ("ip", "in", "op", "on", "vs", "vdd", "vss"),
              "lo_core_unit": ("p", "n", "b", "vdd", "vss"),
              "lo_core_dummy": ("a", "en", "enb", "vdd", "vss")}
# Ports of lo_core that the block decks drive under these names
PORT_NETS = {"vdd": "vdd", "vss": "0", "en": "en"}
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
    # DC level (V) of each lo_core net that the stage ring holds with a source, from the levels run
    levels: dict = field(default_factory=dict)


# Deck pieces

def band_sources(code):
    """DC band lines for a fixed code: BAND[k] high for k below code."""
    return "\n".join(f"vb{k} band{k} 0 {{code > {k} ? vdd : 0}}" for k in range(UNITS)) + f"\n.param code={code}\n"


def subckt(text, name):
    """The text of one subcircuit, or None when text does not define it."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    return match[0] if match else None


def stage_cells(setup):
    """Stage, unit and buffer copy (where the core has one) from the netlist, or from the schematic where the netlist is flat.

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
        if body is None and name == "lo_core_dummy":
            continue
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


def cell_texts(setup):
    """The netlist, then the schematic, for looking up the pins of the cells that the block runs place."""
    return setup.netlist.read_text() + "\n" + setup.cells.read_text()


def pins(text, name):
    """Pin names (lower case) of one subcircuit, or None when text does not define it."""
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", text, re.M | re.I)
    if not match:
        return None
    return [word.lower() for word in match[1].split() if "=" not in word]


def instance(label, name, text, nets):
    """An instance line of a subcircuit with its nets put in the subcircuit's own pin order."""
    order = pins(text, name)
    if order is None:
        raise ModelError(f"no subcircuit {name} to place")
    missing = [pin for pin in order if pin not in nets]
    if missing:
        raise ModelError(f"{name} has pins {', '.join(missing)} that the model does not know")
    return f"{label} {' '.join(nets[pin] for pin in order)} {name}"


def core_line(core_nets="p n vs vssr"):
    bands = " ".join(f"band{k}" for k in range(UNITS))
    return f"xcore vbn en {bands} {core_nets} vdd 0 lo_core"


def held_pins(setup):
    """Pins of the stage, unit and buffer copy beyond the wired ones, each with the net it has in lo_core.

    A net that is a port of lo_core is returned as the deck's net. A net inside lo_core (a
    hold gate, a pull-up bias) is returned as None, and its DC level comes from the levels run.
    """
    texts = cell_texts(setup)
    body = subckt(setup.cells.read_text(), "lo_core") or ""
    found = {}
    for cell in STAGE_CELLS:
        order = pins(texts, cell)
        if order is None:
            continue
        extra = [pin for pin in order if pin not in WIRED_PINS[cell]]
        if not extra:
            continue
        line = next((line.split("$")[0].split() for line in body.splitlines()
                     if line.split("$")[0].split()[-1:] == [cell]), None)
        if line is None or len(line) != len(order) + 2:
            raise ModelError(f"lo_core places no {cell} with {len(order)} pins")
        for pin in extra:
            net = line[1 + order.index(pin)].lower()
            found.setdefault(cell, {})[pin] = PORT_NETS.get(net) if net in PORT_NETS else (None, net)
    return found


def held_nets(setup):
    """Nets inside lo_core whose DC level the stage ring needs."""
    return sorted({value[1] for pins_of in held_pins(setup).values() for value in pins_of.values()
                   if isinstance(value, tuple)})


def level_sources(setup):
    """Sources that hold each inside net at its level, and each cell's extra pins mapped to deck nets."""
    lines, wiring = [], {}
    for cell, pins_of in held_pins(setup).items():
        for pin, value in pins_of.items():
            if isinstance(value, tuple):
                net = value[1]
                if net not in setup.levels:
                    raise ModelError(f"no level for net {net} of lo_core, which {cell} pin {pin} needs")
                value = f"lvl_{net}"
            wiring.setdefault(cell, {})[pin] = value
    for net in sorted({value for pins_of in wiring.values() for value in pins_of.values() if value.startswith("lvl_")}):
        lines.append(f"v{net} {net} 0 {setup.levels[net[4:]]:.4f}")
    return "\n".join(lines) + ("\n" if lines else ""), wiring


def ring_of_stages(setup):
    """Three loaded stages a, b and c closed into a ring, each on its own foot source at VDD - vring."""
    texts = cell_texts(setup)
    sources, wiring = level_sources(setup)
    place = lambda label, cell, nets: instance(label, cell, texts, {**wiring.get(cell, {}), **nets})
    stage = lambda label, inputs, outputs, foot: place(
        label, "lo_core_stage",
        {"ip": inputs[0], "in": inputs[1], "op": outputs[0], "on": outputs[1], "vs": foot, "vdd": "vdd", "vss": "0"})
    lines = [f"v{name} vs{name} 0 {{vdd - vring}}" for name in "abc"]
    lines += [stage("xa", ("cp", "cn"), ("ap", "an"), "vsa"),
              stage("xb", ("ap", "an"), ("bp", "bn"), "vsb"),
              stage("xc", ("bp", "bn"), ("cp", "cn"), "vsc")]
    dummy = pins(texts, "lo_core_dummy") is not None
    for name in "abc":
        positive, negative = f"{name}p", f"{name}n"
        lines += [place(f"xu{name}{k}", "lo_core_unit",
                        {"p": positive, "n": negative, "b": f"band{k}", "vdd": "vdd", "vss": "0"})
                  for k in range(UNITS)]
        if dummy:
            lines += [place(f"xd{name}{side}", "lo_core_dummy",
                            {"a": net, "en": "en", "enb": "enb", "vdd": "vdd", "vss": "0"})
                      for side, net in (("p", positive), ("n", negative))]
        lines += [f"cw{name}p {positive} 0 {{cextra_{name}}}", f"cw{name}n {negative} 0 {{cextra_{name}}}"]
    return sources + "\n".join(lines) + "\n"


def preamble(setup, title):
    return (f"{title}\n.include \"{setup.header}\"\n.include \"{setup.netlist}\"\n"
            f"vdd vdd 0 {{vdd}}\nven en 0 {{vdd}}\nvenb enb 0 0\n")


# Decks

def sink_cell(setup):
    """The core's sink alone: every device of lo_core in the netlist with terminals on both VBN and VSSR."""
    body = subckt(setup.netlist.read_text(), "lo_core") or ""
    lines = [line for line in body.splitlines()
             if line[:1].lower() in ("x", "m")
             and {"vbn", "vssr"} <= {word.lower() for word in line.split("$")[0].split()[1:5]}]
    if not lines:
        raise ModelError(f"{setup.netlist}: lo_core has no device between VBN and VSSR")
    return ".subckt model_sink VS VBN VSSR VSS\n" + "\n".join(lines) + "\n.ends model_sink\n"


def sink_deck(setup, sweeps, tune_step=0.2):
    """DC run of the V2I into the core's sink, with the ring's foot VS held at each level.

    The current is read in the source that holds VS, because the V2I's copy of VS returns
    part of the sink's current into VS, so the ring carries less than the sink. Read at VSSR
    instead, the model ran 4 to 6% fast at ff_cold.

    sweeps holds (first, last, step) of each stretch of feet, finer where the sink leaves
    saturation. The sink is taken out of the core alone. The V2I needs gmin stepping at every
    point of a sweep, which cost 0.7 s a point with the whole core attached and 0.05 s with its
    sink.
    """
    control = ["set noaskquit"]
    for low, high, step in sweeps:
        control += [f"dc vtune 0.5 1.3 {tune_step} vfoot {low:.4f} {high:.4f} {step:.4f}",
                    "let isink = -i(vfoot)", "let k = 0", "while k < length(isink)",
                    "  let vt = v(vtune)[k]", "  let vf = v(vs)[k]", "  let is = isink[k]",
                    "  echo \"sink $&vf $&vt $&is\"", "  let k = k + 1", "end", "destroy all"]
    return (preamble(setup, "Sink current against tune and ring foot") + sink_cell(setup)
            + "vtune vtune 0 0.9\nvfoot vs 0 0.3\nvsense vssr 0 0\n.save i(vfoot) v(vtune) v(vs)\n"
            + "xv2i vtune en vbn vs vdd 0 lo_v2i\nxsink vs vbn vssr 0 model_sink\n"
            + ".control\n" + "\n".join(control) + "\nrusage time\n.endc\n.end\n")


def levels_deck(setup, nets, foot=0.3, tune=0.9):
    """Operating point of the V2I and the core with the ring's foot held, printing the DC level of nets inside lo_core."""
    prints = [f"let level = v(xcore.{net})\necho \"level {net} $&level\"" for net in nets]
    return (preamble(setup, "DC levels inside the core")
            + band_sources(0)
            + f"vtune vtune 0 {tune}\nvfoot vs 0 {foot}\nvsense vssr 0 0\n"
            + "xv2i vtune en vbn vs vdd 0 lo_v2i\n" + core_line() + "\n"
            + ".control\nset noaskquit\nop\n" + "\n".join(prints) + "\n.endc\n.end\n")


def load_deck(setup, frequencies):
    """AC run of each stage's output node in the drawn core and of the stage ring's node c, all with the ring off.

    The core's inner nodes are driven through their flattened names (xcore.p1). The feet of
    the core and of the stage ring are held at VDD, so that every ring node sits at VDD with
    no device on. The core's hold would be on with its foot at VDD, and its pull-up bias off
    with the sink off, so both are held at their running levels.
    """
    low, high, points = frequencies
    drives = [f"i{stage}p 0 {positive} dc 0 ac 0\ni{stage}n 0 {negative} dc 0 ac 0 180"
              for stage, (positive, negative) in CORE_OUTPUTS.items()]
    control = ["set noaskquit"]
    for code in (0, UNITS):
        control += [f"alterparam code={code}", "reset"]
        for stage, (positive, _) in CORE_OUTPUTS.items():
            control += [f"alter @i{other}{side}[acmag] = {1 if other == stage else 0}"
                        for other in CORE_OUTPUTS for side in "pn"]
            control += [f"ac dec {points} {low:.4g} {high:.4g}",
                        f"let ccore = imag(1/v({positive}))/(2*pi*frequency)",
                        "let cstage = imag(1/v(cp))/(2*pi*frequency)",
                        "let k = 0", "while k < length(frequency)",
                        "  let fr = real(frequency[k])", "  let cc = ccore[k]", "  let cs = cstage[k]",
                        f"  echo \"load {code} {stage} $&fr $&cc $&cs\"", "  let k = k + 1", "end",
                        "destroy all"]
    # Hold the core's inner nets at their running levels too, as the stage ring holds them
    forced = "".join(f"vforce_{net} xcore.{net} 0 {level:.4f}\n" for net, level in sorted(setup.levels.items()))
    return (preamble(setup, "Ring node capacitance, ring off") + stage_cells(setup)
            + band_sources(0) + ".param vring=0 cextra_a=0 cextra_b=0 cextra_c=0\n"
            + "vbn vbn 0 0\nvfoot vs 0 {vdd}\nvsense vssr 0 0\n" + forced
            + core_line() + "\nxbuf p n en ck ckb vdd 0 lo_buffer\n"
            + ring_of_stages(setup)
            + "\n".join(drives) + "\nips 0 cp dc 0 ac 1\nins 0 cn dc 0 ac 1 180\n"
            + ".control\n" + "\n".join(control) + "\nrusage time\n.endc\n.end\n")


def delay_deck(setup, runs, load, guess_s):
    """Transient of three loaded stages closed into a ring with a held voltage across it, one run for each code and rail.

    The stage delay is a sixth of the period. A chain of stages driven from a pulse source
    ran about 6% fast at tt, because its measured stage never saw the ring's own edges, so
    the stages are closed into a loop and only their feet are held. The ring starts from
    an operating point with its nodes set apart, and its window spans the third to the
    seventh rise, which read within 0.2% of the fifth to the ninth at tt. A start from all
    nodes at 0 (uic) drew 2% more current over the first cycles, and stalled on a timestep
    too small in the units at ff_cold. The time step is held to a hundredth of the period, and
    never below 5 ps. Every run's vectors are destroyed after it, so that a failed measure
    leaves no old value to print, and the period carries over in a variable.
    """
    # Guess each code's period from the first run and the node capacitance of the AC runs
    ratio = load.core[UNITS] / load.core[0]
    control = ["set noaskquit", f"set per = {guess_s:.6e}"]
    for index, (code, rail) in enumerate(runs):
        if index == 0 or code != runs[index - 1][0]:
            control.append(f"alterparam code={code}")
            for stage, name in RING_STAGES.items():
                ends = load.extra[stage]
                extra = ends[0] + (ends[UNITS] - ends[0]) * code / UNITS
                control.append(f"alterparam cextra_{name}={extra * 1e-15:.6e}")
            if index:
                control += [f"let guess = {1.1 * (1 + (ratio - 1) * code / UNITS):.4f}*$first",
                            "set per = \"$&guess\""]
        control += [f"alterparam vring={rail:.4f}", "reset", "let tstop = 9*$per + 1.5n",
                    "let tmax = max(5p, $per/100)", "tran 2p $&tstop 0 $&tmax",
                    "meas tran t1 when v(dc)=0 rise=3", "meas tran t2 when v(dc)=0 rise=7",
                    "meas tran ia avg i(va) from=t1 to=t2", "meas tran ib avg i(vb) from=t1 to=t2",
                    "meas tran ic avg i(vc) from=t1 to=t2",
                    "let period = (t2 - t1)/4", "let td = period/6", "let iring = ia + ib + ic",
                    f"echo \"delay {code} {rail:.4f} $&td $&iring\"", "set per = \"$&period\""]
        if index == 0:
            control.append("set first = \"$&period\"")
        control.append("destroy all")
    return (preamble(setup, "Delay of one loaded stage in a ring of three") + stage_cells(setup)
            + band_sources(0) + ".param vring=1.4 cextra_a=0 cextra_b=0 cextra_c=0\n"
            + ring_of_stages(setup)
            + "bdc dc 0 v=v(cp)-v(cn)\n"
            + ".ic v(ap)={vdd} v(an)={vdd-vring} v(bp)={vdd-vring} v(bn)={vdd} v(cp)={vdd} v(cn)={vdd-vring}\n"
            + ".control\n" + "\n".join(control) + "\nrusage time\n.endc\n.end\n")


def core_deck(setup, lines_include, expected_hz, tune=0.9, stop_s=26e-9):
    """Whole core at a few codes and one tune voltage, each code from its own enable kick.

    Each code's window opens nine expected periods before the end of the run, and no earlier
    than 6 ns, so that the bias has as long as the run allows to settle. The bias settles 8 to
    14 ns after the enable edge, so the run is 26 ns long.
    """
    body = ["set noaskquit"]
    for code, frequency in expected_hz.items():
        start_s = max(6e-9, stop_s - 9 / frequency)
        body += [f"alterparam code={code}", "reset", "run"]
        body += [f"meas tran t{rise} when v(ck)=vhalf rise={rise} td={start_s:.3e}" for rise in (1, 4, 7)]
        body += [f"meas tran iring avg i(vring) from={start_s:.3e} to=t7",
                 f"meas tran vfoot avg v(vs) from={start_s:.3e} to=t7",
                 "let vrail = vsupply - vfoot",
                 f"echo \"core {code} $&t1 $&t4 $&t7 $&iring $&vrail\"", "destroy all"]
    bands = " ".join(f"band{k}" for k in range(UNITS))
    return ("Core at band centre\n"
            f".include \"{setup.header}\"\n.include \"{setup.netlist}\"\n.include \"{lines_include}\"\n"
            ".param code=0\n.csparam vhalf={vdd/2}\n.csparam vsupply={vdd}\nvdd vdd 0 {vdd}\n"
            "ven ena 0 pulse(0 {vdd} 0.2n 100p 100p 1u 2u)\n"
            "xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2\n"
            f"xlines vdd {bands} band_lines code={{code}}\n"
            f"vtune vts 0 {tune}\nxrin vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=21\n"
            "xv2i vtune en vbn vs vdd 0 lo_v2i\nvring vssr 0 0\n"
            + core_line() + "\nxbuf p n en ck ckb vdd 0 lo_buffer\nxdiv ck ckb i ib q qb vdd 0 lo_div2\n"
            f".save v(ck) v(vs) i(vring)\n.tran 5p {stop_s:.3e} 0 10p\n"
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

    The tuning path is the V2I into the core's sink with the ring's foot held at its
    operating level. The stage's outputs are held at its own trip point, found from a copy
    with each output tied to its input, and its inputs at VDD and at the foot, as they stand
    when the outputs cross in the ring. OP then carries the nfet's noise and ON the pfet's.
    With the inputs at the trip point as well, the stage read almost silent at ss_cold,
    where the ring's voltage is little more than the two thresholds.
    """
    texts = cell_texts(setup)
    sources, wiring = level_sources(setup)
    probed, _ = v2i_with_probes(setup)
    stage = lambda label, nets: instance(label, "lo_core_stage", texts,
                                         {**wiring.get("lo_core_stage", {}), **dict(zip(("ip", "in", "op", "on"), nets)),
                                          "vs": "vst", "vdd": "vdd", "vss": "0"})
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
    foot = setup.vdd - rail
    return (preamble(setup, "Noise of the tuning path and of one stage") + stage_cells(setup) + probed
            + band_sources(0)
            + f"vtune vtune 0 dc {tune} ac 1\nvfoot vs 0 {foot:.4f}\nvsense vssr 0 0\nhsense sense 0 vfoot -1\n"
            + "xv2i vtune en vbn vs vdd 0 lo_v2i_probed\n" + core_line() + "\n"
            + sources + f"vst vst 0 {foot:.4f}\n" + stage("xtrip", ("tp", "tn", "tp", "tn")) + "\n"
            + f"vsip sip 0 dc {{vdd}} ac 1\nvsin sin 0 {foot:.4f}\nvsop hop 0 0.7\nvson hon 0 0.7\n"
            + "vmop sop hop 0\nvmon son hon 0\nhsop ssop 0 vmop 1\nhson sson 0 vmon 1\n"
            + stage("xnoisy", ("sip", "sin", "sop", "son")) + "\n"
            + "\n".join(lone) + "\n"
            + ".control\n" + "\n".join(control) + "\nrusage time\n.endc\n.end\n")


# Running

def run(setup, name, text):
    """Write a deck into the setup's folder, run ngspice in batch and return its log."""
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / ".spiceinit").write_text(SPICEINIT)
    deck = setup.folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True,
                                text=True, timeout=setup.timeout)
    except FileNotFoundError as error:
        raise ModelError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name}: ngspice ran past {setup.timeout} s") from error
    log = result.stdout + result.stderr
    (setup.folder / f"{name}.log").write_text(log)

    # Report the run's CPU time, which overlapping runs share out only roughly
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"model: {name} run took {used:.1f} CPU-s", flush=True)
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


def read_sink(log):
    """Sink current on a grid: feet (V), tunes (V) and current[foot, tune] (A)."""
    rows = _rows(log, "sink", 3)
    feet = np.unique(np.round(rows[:, 0], 6))
    tunes = np.unique(np.round(rows[:, 1], 6))
    if len(rows) != len(feet) * len(tunes) or len(feet) < 4 or len(tunes) < 4:
        raise ModelError(f"sink grid is incomplete: {len(rows)} points for {len(feet)} feet by {len(tunes)} tunes")
    current = np.full((len(feet), len(tunes)), np.nan)
    for foot, tune, value in rows:
        current[np.searchsorted(feet, round(foot, 6)), np.searchsorted(tunes, round(tune, 6))] = value
    if np.isnan(current).any() or (current <= 0).any():
        raise ModelError("sink current missing or not positive at some grid point")
    return feet, tunes, current


def read_levels(log, nets):
    """DC level (V) of each named net from a levels run."""
    rows = {}
    for line in log.splitlines():
        if line.startswith("level "):
            fields = line.split()
            value = spice_value(fields[2]) if len(fields) == 3 else None
            if value is None:
                raise ModelError(f"garbled level line: {line.strip()!r}")
            rows[fields[1]] = value
    missing = [net for net in nets if net not in rows]
    if missing:
        raise ModelError(f"no level for {', '.join(missing)} in the levels run")
    return {net: rows[net] for net in nets}


def read_load(log):
    """Node capacitance (F) of each core stage's output and of the stage ring, by stage and code, against frequency."""
    rows = _rows(log, "load", 5)
    result = {}
    for stage in CORE_OUTPUTS:
        for code in (0, UNITS):
            picked = rows[(rows[:, 0] == code) & (rows[:, 1] == stage)]
            if len(picked) < 2:
                raise ModelError(f"no load lines for stage {stage} at code {code}")
            if (picked[:, 3:] <= 0).any():
                raise ModelError(f"stage {stage} code {code}: a node capacitance is not positive")
            result.setdefault(stage, {})[code] = {"frequency": picked[:, 2], "core": picked[:, 3],
                                                  "stage": picked[:, 4]}
    return result


def read_delay(log, rails, middle=None):
    """Stage delay (s) and ring current (A) at codes 0 and 15, as arrays over the rails in rising order,
    and at the middle code, when given, as one value at the first rail."""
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
    if middle is not None:
        picked = rows[rows[:, 0] == middle]
        if len(picked) != 1 or round(picked[0, 1], 4) != round(rails[0], 4) or (picked[0, 2:] <= 0).any():
            raise ModelError(f"code {middle}: expected one delay line at {rails[0]:.4f} V with a positive delay and current")
        result[middle] = {"delay": picked[0, 2], "current": picked[0, 3]}
    return result


def read_core(log, codes=CORE_CODES):
    """Frequency (Hz), ring current (A) and rail (V) of the whole core, by code.

    The frequency is three periods of CK from the fourth rise after the start time. The
    three periods before them give the settling check.
    """
    # Name a ring that started too late for its window, which shows as a short line
    short = re.search(rf"^core (\d+)((?:\s+{NUMBER}){{0,3}})\s*$", log, re.M)
    if short:
        raise ModelError(f"core code {short[1]}: fewer than seven rises of CK in the window before the run's "
                         "end, so the ring started late or runs slower than the model")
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

# The probes sit this far below VDD, where the ring runs at every corner, the slower first
PROBE_FEET = (0.4, 0.2)
PROBE_ATTEMPTS = 3
# Exponent of the ring's current over its voltage above V0, as in the alpha-power law
RING_ALPHA = 1.5
# Least spacing of the two held ring voltages, so that the slope of V(I) is not lost in noise
RING_RAIL_SPACING = 0.04
# Feet of the sink grid: fine where the sink leaves saturation, then coarse
FOOT_SWEEPS = ((0.02, 0.17, 0.03), (0.2, 1.1, 0.1))
MIDDLE_CODE = 7


def ring_runs(setup, name, rails, load, middle=None, guess_s=0.6e-9):
    """Stage ring at each held voltage, with the load's added capacitance, at codes 0 and 15, and at a
    middle code at the first voltage."""
    runs = [(code, rail) for code in (0, UNITS) for rail in rails]
    if middle is not None:
        runs.append((middle, rails[0]))
    log = run(setup, name, delay_deck(setup, runs, load, guess_s))
    delays = read_delay(log, rails, middle)
    bend = None
    if middle is not None:
        bend = (middle, rails[0], delays[middle]["delay"], delays[middle]["current"])
    return Ring(rails=np.sort(rails), delay={code: delays[code]["delay"] for code in (0, UNITS)},
                current={code: delays[code]["current"] for code in (0, UNITS)}, middle=bend)


def probe_runs(setup, load, sink):
    """Stage ring at code 0 at the two probe voltages: voltages (V), currents (A) and stage delays (s).

    The first period is guessed as six swings of the code-0 node at the sink's current, which
    is longer than the ring's own period at the probe where the probe draws more than the sink.
    At the slow corners the lower probe can sit below the ring's running voltage, and its run
    is then too short for its window.
    """
    rails = [round(setup.vdd - foot, 4) for foot in PROBE_FEET]
    current = sink(CENTRE_TUNE, float(np.clip(PROBE_FEET[0], sink.feet[0], sink.feet[-1])))
    guess = 6 * load.core[0] * rails[0] / current

    # Run again three times as long when the lower probe sits below the ring's running voltage
    for _ in range(PROBE_ATTEMPTS):
        log = run(setup, "probe", delay_deck(setup, [(0, rail) for rail in rails], load, guess))
        if not re.search(r"^delay \S+ \S+\s*$", log, re.M):
            break
        guess *= 3
    rows = _rows(log, "delay", 4)
    if len(rows) != len(rails) or sorted(np.round(rows[:, 1], 4)) != sorted(rails) or (rows[:, 2:] <= 0).any():
        raise ModelError(f"probe runs gave {len(rows)} lines for {len(rails)} voltages, or a value that is not positive")
    return rows[:, 1], rows[:, 3], rows[:, 2]


def first_rail(setup, sink, probe, tune):
    """Voltage at which the sink meets a ring whose current goes as (V - V0)^1.5 through the two probes.

    A power of V through the probes put the ring's voltage 40 mV low at tt, because the
    ring's current falls faster than any one power of V as V nears the two thresholds.
    """
    rails, currents, _ = probe
    scaled = currents ** (1 / RING_ALPHA)
    slope = (scaled[1] - scaled[0]) / (rails[1] - rails[0])
    if slope <= 0:
        raise ModelError("the probe ring's current does not rise with its voltage")
    offset = rails[0] - scaled[0] / slope
    ring = lambda rail: (slope * max(rail - offset, 0.0)) ** RING_ALPHA
    balance = lambda rail: sink(tune, setup.vdd - rail) - ring(rail)
    low, high = setup.vdd - float(sink.feet[-1]), setup.vdd - float(sink.feet[0])
    if balance(low) * balance(high) > 0:
        raise ModelError(f"no voltage in {low:.3f} to {high:.3f} V balances the sink and the probe ring")
    return brentq(balance, low, high, xtol=1e-4)


def build_model(setup, jobs=2):
    """Run the sink, load and ring block runs of one corner and return the band model.

    The ring runs twice: at code 0 at two probe voltages, then at the two voltages where the
    sink meets the ring at the ends of the fine tune, which V(I) is drawn through.
    """
    def sink():
        log = run(setup, "sink", sink_deck(setup, FOOT_SWEEPS))
        return Sink(*read_sink(log))

    def node_load():
        return load_from_runs(read_load(run(setup, "load", load_deck(setup, (1e8, 1e10, 5)))))

    # Read the levels of the nets inside the core that the stage ring holds
    nets = held_nets(setup)
    if nets:
        setup.levels = read_levels(run(setup, "levels", levels_deck(setup, nets)), nets)

    # Run the sink grid beside the load run, then probe the ring
    with ThreadPoolExecutor(jobs) as pool:
        sink_job = pool.submit(sink)
        load = pool.submit(node_load).result()
        sink_model = sink_job.result()
    probe_ring = probe_runs(setup, load, sink_model)

    # Hold the ring where sink and ring meet at both ends of the fine tune
    low, high = (first_rail(setup, sink_model, probe_ring, tune) for tune in (0.5, 1.3))
    middle, half = (low + high) / 2, max(abs(high - low), RING_RAIL_SPACING) / 2
    rails = [round(middle + half, 4), round(middle - half, 4)]
    # Guess the first period from the lower probe, as the square of the voltage ratio and 10% long
    probe_rails, _, probe_delays = probe_ring
    lower = int(np.argmin(probe_rails))
    guess = 1.1 * 6 * float(probe_delays[lower]) * max(1.0, float(probe_rails[lower]) / rails[0]) ** 2
    return BandModel(sink_model, ring_runs(setup, "delay", rails, load, MIDDLE_CODE, guess), load, setup.vdd)
