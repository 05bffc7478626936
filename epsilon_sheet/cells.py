import itertools
from dataclasses import dataclass

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class State:
    pin: str
    side: tuple
    sense: str

    @property
    def when(self):
        return condition(self.side)

    def levels(self, value):
        return dict(self.side, **{self.pin: value})


def pin_directions(ports, subckt_text):
    """Ports that reach a drain or source are outputs; those that only reach gates are inputs."""
    signal = [port for port in ports if port not in POWER_PINS]
    channel, gate = set(), set()
    for line in subckt_text.splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[0][0] not in "xXmM":
            continue
        drain, gate_node, source = fields[1], fields[2], fields[3]
        channel.update((drain, source))
        gate.add(gate_node)
    outputs = [port for port in signal if port in channel]
    inputs = [port for port in signal if port not in channel and port in gate]
    stray = [port for port in signal if port not in outputs and port not in inputs]
    if stray or len(outputs) != 1 or not inputs:
        raise LogicError(f"cannot tell the pins apart: inputs {inputs}, outputs {outputs}, unused {stray}")
    return inputs, outputs[0]


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def logic_value(voltage, vdd, where):
    if voltage <= 0.1 * vdd:
        return 0
    if voltage >= 0.9 * vdd:
        return 1
    raise LogicError(f"{where}: output at {voltage:.3f} V is not within 10% of a rail")


def sensitising_states(inputs, truth):
    """truth maps a tuple of input levels, in the order of inputs, to the output level."""
    states = []
    for index, pin in enumerate(inputs):
        others = [name for name in inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            low = dict(side, **{pin: 0})
            high = dict(side, **{pin: 1})
            out_low = truth[tuple(low[name] for name in inputs)]
            out_high = truth[tuple(high[name] for name in inputs)]
            if out_low != out_high:
                sense = "positive_unate" if out_high == 1 else "negative_unate"
                states.append(State(pin, side, sense))
    missing = [pin for pin in inputs if not any(state.pin == pin for state in states)]
    if missing:
        raise LogicError(f"no side state makes the output follow {', '.join(missing)}")
    return states


def condition(assignment):
    return "&".join(name if level else f"!{name}" for name, level in assignment)


def function(inputs, truth):
    """A sum of prime implicants that covers the ones of the truth table."""
    ones = [bits for bits, value in truth.items() if value == 1]
    if not ones:
        return "0"
    if len(ones) == len(truth):
        return "1"
    implicants = {tuple(bits) for bits in ones}
    primes = set()
    while implicants:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(implicants, key=str), 2):
            differing = [i for i, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differing) == 1 and None not in (first[differing[0]], second[differing[0]]):
                term = list(first)
                term[differing[0]] = None
                merged.add(tuple(term))
                used.update((first, second))
        primes.update(implicants - used)
        implicants = merged
    cover = []
    remaining = set(ones)
    for term in sorted(primes, key=lambda t: (-sum(v is None for v in t), str(t))):
        covered = {bits for bits in remaining if all(v is None or v == b for v, b in zip(term, bits))}
        if covered:
            cover.append(term)
            remaining -= covered
    terms = []
    for term in cover:
        literals = [name if value else f"!{name}" for name, value in zip(inputs, term) if value is not None]
        terms.append("(" + "&".join(literals) + ")")
    return " | ".join(terms)


def evaluate(expression, levels):
    """Evaluates a function string of the form written by function()."""
    if expression in ("0", "1"):
        return int(expression)
    for term in expression.split("|"):
        literals = term.strip().strip("()").split("&")
        if all((levels[literal[1:]] == 0) if literal.startswith("!") else (levels[literal] == 1)
               for literal in (item.strip() for item in literals)):
            return 1
    return 0


def conditional(states):
    """A cell whose pins change sense with the side state gets one timing group per state."""
    senses = {}
    for state in states:
        senses.setdefault(state.pin, set()).add(state.sense)
    return any(len(found) > 1 for found in senses.values())
