# =============================================================================
# merge_fingers.py    Extraction for simulation: fingers merged, weak couplings grounded
# =============================================================================

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = {"w", "ng", "ad", "as", "pd", "ps"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
GROUND = "VSS"
# Nets whose charge is integrated or amplified keep every coupling.
SENSITIVE = {"s", "t", "tb", "out", "cio"}
SENSITIVE_PREFIX = "xa2_"
# A coupling below this between two other nets is moved to ground on both sides.
COUPLING_KEPT = 0.5e-15
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)


class NetlistError(Exception):
    """A netlist line that cannot be read."""


def value(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters(words, line):
    found = {}
    for word in words:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise NetlistError(f"'{word}' is not NAME=VALUE in: {line}")
        found[key.lower()] = text
    return found


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


# -----------------------------------------------------------------------------
# Fingers
# -----------------------------------------------------------------------------

class Device:
    """One MOS instance, later the sum of its parallel fingers."""

    def __init__(self, line):
        words = line.split()
        if len(words) < 6:
            raise NetlistError(f"a MOS needs name, four nets and a model: {line}")
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk = words[1:5]
        self.model = words[5]
        given = parameters(words[6:], line)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in given:
                raise NetlistError(f"{self.name} has no {key}: {line}")
        self.width = value(given["w"])
        self.fingers = round(value(given.get("ng", "1")))
        if self.width <= 0 or self.fingers < 1:
            raise NetlistError(f"{self.name} has no width or no finger: {line}")
        self.area = {self.drain: 0.0, self.source: 0.0}
        self.perimeter = {self.drain: 0.0, self.source: 0.0}
        self.add_junction(self.drain, given["ad"], given["pd"])
        self.add_junction(self.source, given["as"], given["ps"])
        self.fixed = {key: text for key, text in given.items() if key not in SUMMED}
        value(self.fixed["l"])

    def add_junction(self, net, area, perimeter):
        self.area[net] += value(area)
        self.perimeter[net] += value(perimeter)

    def key(self):
        """Fingers with the same key are in parallel. Drain and source may be drawn either way round."""
        channel = tuple(sorted((self.drain, self.source)))
        return (self.model, self.gate, self.bulk, channel, tuple(sorted(self.fixed.items())))

    def absorb(self, finger):
        self.width += finger.width
        self.fingers += finger.fingers
        for net in {finger.drain, finger.source}:
            self.area[net] += finger.area[net]
            self.perimeter[net] += finger.perimeter[net]

    def line(self):
        drain, source = self.drain, self.source
        # A shorted device carries both junctions on one net, so split them again.
        share = 0.5 if drain == source else 1.0
        sizes = (f"w={self.width * 1e6:.6g}u ng={self.fingers} "
                 f"ad={self.area[drain] * share * 1e12:.6g}p as={self.area[source] * share * 1e12:.6g}p "
                 f"pd={self.perimeter[drain] * share * 1e6:.6g}u ps={self.perimeter[source] * share * 1e6:.6g}u")
        others = " ".join(f"{key}={text}" for key, text in self.fixed.items())
        return f"{self.name} {drain} {self.gate} {source} {self.bulk} {self.model} {sizes} {others}"


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def check_other(line):
    """Capacitors, other subcircuit calls and dot lines pass unchanged, once they read as such."""
    words = line.split()
    first = words[0].lower()
    if first.startswith("c"):
        if len(words) != 4:
            raise NetlistError(f"a capacitor needs two nets and a value: {line}")
        value(words[3])
    elif first.startswith("x"):
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) < 2:
            raise NetlistError(f"a subcircuit call needs nets and a model: {line}")
        for text in parameters([word for word in words[1:] if "=" in word], line).values():
            value(text)
    elif first not in (".subckt", ".ends", ".end"):
        raise NetlistError(f"unexpected line: {line}")


def merge(text):
    """The netlist with every group of parallel MOS fingers written as one instance, in place of its first finger."""
    out, devices, inside = [], {}, False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        first = words[0].lower()
        if first == ".subckt":
            if inside:
                raise NetlistError("a .subckt inside another")
            inside, devices = True, {}
        elif first == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = False
        if first.startswith("x") and len(words) > 5 and words[5].lower() in MOS_MODELS:
            if not inside:
                raise NetlistError(f"a device outside any subcircuit: {line}")
            finger = Device(line)
            known = devices.get(finger.key())
            if known:
                known.absorb(finger)
            else:
                devices[finger.key()] = finger
                out.append(finger)
            continue
        check_other(line)
        out.append(line)
    if inside:
        raise NetlistError("the last .subckt has no .ends")
    if not any(isinstance(item, Device) for item in out):
        raise NetlistError("the netlist holds no MOS")
    return "\n".join(item.line() if isinstance(item, Device) else item for item in out) + "\n"


# -----------------------------------------------------------------------------
# Couplings
# -----------------------------------------------------------------------------

def sensitive(net):
    return net.lower() in SENSITIVE or net.lower().startswith(SENSITIVE_PREFIX)


def ground_couplings(text, kept=COUPLING_KEPT):
    """The netlist with weak couplings between other nets moved to ground, one capacitor to ground a net.

    Magic couples nearly every pair of the integrator's channel tracks, and the
    near-dense matrix costs time in every Newton iteration. A coupling of at
    least `kept`, or one that touches a net in SENSITIVE, stays as drawn. Every
    other coupling adds its value to the capacitance to ground of both of its
    nets, so no net loses capacitance.
    """
    lines = text.splitlines()
    grounded, out, inside, names = {}, [], False, set()
    end = None
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = True
        elif first == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside, end = False, len(out)
        if inside and first.startswith("c") and first != ".subckt":
            if len(words) != 4:
                raise NetlistError(f"a capacitor needs two nets and a value: {line}")
            names.add(words[0])
            a, b, farads = words[1], words[2], value(words[3])
            if farads < 0:
                raise NetlistError(f"a negative capacitance: {line}")
            if GROUND in (a, b):
                net = b if a == GROUND else a
                if net != GROUND:
                    grounded[net] = grounded.get(net, 0.0) + farads
                continue
            if farads >= kept or sensitive(a) or sensitive(b):
                out.append(line)
                continue
            grounded[a] = grounded.get(a, 0.0) + farads
            grounded[b] = grounded.get(b, 0.0) + farads
            continue
        out.append(line)
    if end is None:
        raise NetlistError("the netlist has no .subckt")
    added = []
    for index, net in enumerate(sorted(grounded)):
        name = f"Cg{index}"
        while name in names:
            name += "g"
        added.append(f"{name} {net} {GROUND} {grounded[net] * 1e15:.6g}f")
    return "\n".join(out[:end] + added + out[end:]) + "\n"


def capacitance(text):
    """Sum of every capacitor's value in a netlist."""
    total = 0.0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("c"):
            total += value(words[3])
    return total


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise NetlistError(f"{source} is missing")
        merged = ground_couplings(merge(source.read_text()))
    except NetlistError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text(merged)
    count = sum(1 for line in merged.splitlines() if len(line.split()) > 5 and line.split()[5].lower() in MOS_MODELS)
    couplings = sum(1 for line in merged.splitlines() if line[:1].lower() == "c")
    print(f"wrote {target} with {count} MOS instances and {couplings} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
