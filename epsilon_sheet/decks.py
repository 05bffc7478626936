from dataclasses import dataclass
from pathlib import Path
from string import Template

from .cells import POWER_PINS, State, vectors
from .runner import RAW_NAME, Deck

DECKS = Path(__file__).resolve().parent.parent / "decks"

START = 20e-12
SETTLE = 0.2e-9
SETTLE_AT_MAX_LOAD = 8e-9
EDGE_AT_MAX_LOAD = 1.5e-9

# At ngspice's default gmin of 1e-12 S the junction shunts outweigh the devices' own leakage,
# so every deck runs at 1e-15 S, and signoff/hd.toml gives signoff the same option.
OPTIONS = "gmin=1e-15"

# With the default chgtol of 1e-14 C the step that suits a slow input ramp is also taken across
# a small cell's fast output edge, which made buf_1's fall transition 3.8 ps slow. Gear with
# trtol 0.15 and chgtol 1e-16, as signoff's own transient decks use, resolves the edge.
STEP_CONTROL = "method=gear trtol=0.15 chgtol=1e-16"


@dataclass(frozen=True)
class Point:
    state: State
    edge: str
    slew: float
    load: float


def number(value):
    return f"{value:.7g}"


def template(name):
    return Template((DECKS / f"{name}.sp").read_text())


def source_name(pin):
    return f"vin_{pin.lower()}"


def ramp(slew, conventions, edge):
    lower = conventions[f"slew_lower_threshold_pct_{edge}"]
    upper = conventions[f"slew_upper_threshold_pct_{edge}"]
    return slew / ((upper - lower) / 100.0) * conventions["slew_derate_from_library"]


def window(point, ramp_time, max_load):
    """Stop time and largest step of one transient."""
    share = point.load / max_load
    edge = EDGE_AT_MAX_LOAD * share + 0.1 * ramp_time + 3e-12
    step = min(max(edge / 10.0, 0.25e-12), 20e-12)
    stop = START + ramp_time + SETTLE + SETTLE_AT_MAX_LOAD * share
    return stop, step


def saved(ports, inputs):
    return " ".join(
        [f"v({port.lower()})" for port in ports if port not in POWER_PINS]
        + ["i(vvpwr)", "i(vvpb)"]
        + [f"i({source_name(pin)})" for pin in inputs]
    )


def _common(cell, corner, header, netlist, ports, inputs):
    return {
        "cell": cell,
        "corner": corner.name,
        "header": str(header),
        "netlist": str(netlist),
        "temp": number(corner.temp),
        "options": OPTIONS,
        "vdd": number(corner.vdd),
        "ports": " ".join(ports),
        "saved": saved(ports, inputs),
    }


def logic_deck(cell, corner, header, netlist, ports, inputs):
    levels = " ".join(f"level_{pin.lower()}=0" for pin in inputs)
    sources = "\n".join(f"{source_name(pin)} {pin} 0 {{level_{pin.lower()}}}" for pin in inputs)
    lines = []
    for vector in vectors(inputs):
        for pin in inputs:
            lines.append(f"alterparam level_{pin.lower()}={number(vector[pin] * corner.vdd)}")
        lines += ["reset", "op", f"write {RAW_NAME} {saved(ports, inputs)}", "destroy all"]
    text = template("logic").substitute(
        _common(cell, corner, header, netlist, ports, inputs), levels=levels, sources=sources,
        points="\n".join(lines),
    )
    return Deck(f"{cell}/{corner.name}/logic", text, [header, netlist], len(vectors(inputs)))


def ramp_sources(inputs):
    """The level parameters and one ramp source per input, each from its from_ level to its to_ level."""
    levels = " ".join(f"from_{pin.lower()}=0 to_{pin.lower()}=0" for pin in inputs)
    sources = "\n".join(
        f"{source_name(pin)} {pin} 0 pwl(0 {{from_{pin.lower()}}} {{start}} {{from_{pin.lower()}}} "
        f"{{start+ramp}} {{to_{pin.lower()}}})"
        for pin in inputs
    )
    return levels, sources


def input_edge(state, output_edge):
    if state.sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def edge_levels(state, edge, inputs, vdd):
    """alterparam lines that set every input's levels before and after an input edge in a side state."""
    rising = edge == "rise"
    begin = state.levels(0 if rising else 1)
    end = state.levels(1 if rising else 0)
    lines = []
    for pin in inputs:
        lines.append(f"alterparam from_{pin.lower()}={number(begin[pin] * vdd)}")
        lines.append(f"alterparam to_{pin.lower()}={number(end[pin] * vdd)}")
    return lines


def transition_deck(cell, corner, output_edge, header, netlist, ports, inputs, output, points,
                    conventions, max_load, label):
    levels, sources = ramp_sources(inputs)
    lines = []
    for point in points:
        lines += edge_levels(point.state, point.edge, inputs, corner.vdd)
        ramp_time = ramp(point.slew, conventions, point.edge)
        stop, step = window(point, ramp_time, max_load)
        lines += [
            f"alterparam ramp={number(ramp_time)}",
            f"alterparam load={number(point.load)}",
            "reset",
            f"tran {number(step)} {number(stop)} 0 {number(step)}",
            f"write {RAW_NAME} v({point.state.pin.lower()}) v({output.lower()}) i(vvpwr) i(vvpb) "
            f"i({source_name(point.state.pin)})",
            "destroy all",
        ]
    text = template("transition").substitute(
        _common(cell, corner, header, netlist, ports, inputs), step_control=STEP_CONTROL, edge=output_edge,
        start=number(START), ramp=number(1e-10), load=number(1e-15), levels=levels, sources=sources,
        output=output, points="\n".join(lines),
    )
    return Deck(f"{cell}/{corner.name}/{output_edge}/{label}", text, [header, netlist], len(points))
