# ------------------------------------------------------------------------------
# held_code.py    loop deck with the coarse code held and merged
# ------------------------------------------------------------------------------
"""Loop deck for runs in which the coarse code never changes.

Every coarse unit that is on sees the same gate drive on the same nodes, and so
does every unit that is off. The thermometer units of idac_coarse and the kit
buffers that drive their lines are therefore merged into one unit and one
buffer for each group, which is exact for the schematic.

Each merged cell is a copy of the original subckt whose elements all have
their multiplier scaled by the parameter `copies`. An `m` on the instance does
not do this in ngspice 45. On a subckt without parameters (the kit buffer) it
is ignored without a warning, and on one with parameters it replaces the `m`
of every device inside, for every instance, so the static unit (units=111)
would shrink to one unit.
"""

import re
from pathlib import Path

DECKS = Path(__file__).resolve().parent / "decks"

LINES     = 127                     # thermometer lines T0 to T126
DAC       = "idac_coarse"
BUFFER    = "sky130_fd_sc_hd__buf_1"
LOGIC     = "logic_cosim.sp"
SCALE     = "copies"
SCALABLE  = "xmcrld"                # element letters that take m in ngspice
THERM     = re.compile(r"^t(\d+)$", re.I)
CHECKED   = ("logic_therm_a0", "logic_therm_a126")   # RTL outputs of the two merged lines
MULTIPLY  = re.compile(r"(?<=\s)m\s*=\s*(\{[^}]*\}|\S+)", re.I)
MISMATCH  = re.compile(r"(?<=\s)mult\s*=\s*(\{[^}]*\}|\S+)", re.I)


class HeldCodeError(ValueError):
    pass


def counts(code):
    """Units on and off at a coarse code (thermometer lines 0 to code-1 are on)."""
    if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code <= LINES - 1:
        raise HeldCodeError(f"coarse code {code!r} is not an integer from 1 to {LINES - 1}")
    return code, LINES - code


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, comments and inline $ comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise HeldCodeError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_instance(line):
    """Name, nodes, subckt and parameters of an X line."""
    fields = re.sub(r"\s*=\s*", "=", line).split()
    position = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    if position < 3:
        raise HeldCodeError(f"not a subckt instance: {line!r}")
    return fields[0], fields[1:position - 1], fields[position - 1], fields[position:]


def join_instance(name, nodes, subckt, parameters):
    return " ".join([name, *nodes, subckt, *parameters])


def find_subckt(text, name):
    """Span of the one definition of subckt `name` in the text."""
    pattern = rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}(?=\s).*?^[ \t]*\.ends\b[^\n]*(?:\n|$)"
    found = list(re.finditer(pattern, text, re.M | re.S | re.I))
    if not found:
        raise HeldCodeError(f"no .subckt {name} in the netlist")
    if len(found) > 1:
        raise HeldCodeError(f".subckt {name} is defined {len(found)} times")
    return found[0]


def definition(block):
    """Header line and body lines of one subckt definition."""
    lines = logical_lines(block)
    if len(lines) < 2 or not lines[-1].lower().startswith(".ends"):
        raise HeldCodeError(f"unreadable subckt definition: {block[:80]!r}")
    return lines[0], lines[1:-1]


# ------------------------------------------------------------------------------
# Coarse DAC
# ------------------------------------------------------------------------------

def scaled_key(line, pattern, key, what, missing=""):
    """The line with its one `key` value multiplied by the copy count, or with
    `missing` added where it has none."""
    found = list(pattern.finditer(line))
    if len(found) > 1:
        raise HeldCodeError(f"two {what} on {line!r}")
    if not found:
        return line + missing
    value = found[0].group(1).strip("{}")
    return line[:found[0].start()] + f"{key}={{({value})*{SCALE}}}" + line[found[0].end():]


def scaled_copy(block, name):
    """Copy of a subckt under `name`, every element's m multiplied by `copies`.

    A kit device's mult, which scales its mismatch draw, is multiplied too, so
    a merged device varies as the mean of the copies it stands for."""
    header, body = definition(block)
    fields = header.split()
    lines = [" ".join([fields[0], name, *fields[2:], f"{SCALE}=1"])]
    for line in body:
        letter = line[0].lower()
        if letter == ".":
            if not line.lower().startswith(".param"):
                raise HeldCodeError(f"{name} would hold {line.split()[0]}, which cannot be merged")
            lines.append(line)
        elif letter in SCALABLE:
            line = scaled_key(line, MULTIPLY, "m", "multipliers", missing=f" m={{{SCALE}}}")
            lines.append(scaled_key(line, MISMATCH, "mult", "mismatch multipliers"))
        else:
            raise HeldCodeError(f"element {line.split()[0]} of {name} cannot be multiplied")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def thermometer_units(body):
    """The unit cell's name and, for every thermometer line, the index of its
    unit's instance in the body."""
    units = {}
    for index, line in enumerate(body):
        if line[0].lower() != "x":
            continue
        _, nodes, subckt, _ = split_instance(line)
        match = THERM.match(nodes[0]) if nodes else None
        if match:
            units.setdefault(subckt, []).append((int(match.group(1)), index))
    if not units:
        raise HeldCodeError(f"{DAC} has no unit driven by a thermometer line")
    if len({name.lower() for name in units}) > 1:
        raise HeldCodeError(f"thermometer lines of {DAC} drive several cells: {', '.join(sorted(units))}")
    (unit, found), = units.items()
    lines = {}
    for line_number, index in found:
        if line_number in lines:
            raise HeldCodeError(f"thermometer line T{line_number} drives two units")
        lines[line_number] = index
    missing = sorted(set(range(LINES)) - set(lines))
    if missing or len(lines) != LINES:
        raise HeldCodeError(f"{DAC} has {len(lines)} thermometer units, not {LINES}"
                            + (f" (T{missing[0]} missing)" if missing else ""))
    return unit, lines


def merge_coarse_dac(text, code):
    """Netlist text with the thermometer units of idac_coarse merged for a held code."""
    on, off = counts(code)
    match = find_subckt(text, DAC)
    header, body = definition(match.group(0))

    unit, lines = thermometer_units(body)
    held = f"{unit}_held"
    shared = set()
    for index in lines.values():
        _, nodes, _, parameters = split_instance(body[index])
        shared.add((tuple(node.lower() for node in nodes[1:]), tuple(parameters)))
    if len(shared) != 1:
        raise HeldCodeError(f"the thermometer units of {DAC} differ in more than their line")

    units = set(lines.values())
    static = [line for index, line in enumerate(body) if index not in units
              and line[0].lower() == "x" and split_instance(line)[2].lower() == unit.lower()]
    if len(static) != 1:
        raise HeldCodeError(f"{DAC} has {len(static)} static units, not one")

    merged = [f"* {on} units on and {off} off, merged for a held coarse code"]
    for line_number, copies in ((0, on), (LINES - 1, off)):
        name, nodes, _, parameters = split_instance(body[lines[line_number]])
        merged.append(join_instance(name, nodes, held, [*parameters, f"{SCALE}={copies}"]))

    first = min(units)
    kept = [line for index, line in enumerate(body) if index not in units and index < first]
    rest = [line for index, line in enumerate(body) if index not in units and index > first]
    dac = "\n".join([header, *kept, *merged, *rest, f".ends {DAC}"]) + "\n"

    unit_block = find_subckt(text, unit).group(0)
    return text[:match.start()] + scaled_copy(unit_block, held) + "\n" + dac + text[match.end():]


def held_netlist(source, target, code):
    """Writes a copy of the netlist file `source` with idac_coarse merged for the
    held coarse code to `target`, and returns `target`."""
    target = Path(target)
    target.write_text(merge_coarse_dac(Path(source).read_text(), code))
    return target


# ------------------------------------------------------------------------------
# Thermometer drivers and loop deck
# ------------------------------------------------------------------------------

def merge_drivers(text, code, cells):
    """Logic deck text with the kit buffers of T0 to T126 merged for a held code.

    T0 is on and T126 off at every code, so their buffers, fed by the preset
    levels, drive the merged units and the other lines are left undriven.
    `cells` is SPICE text that holds the kit buffer's definition."""
    on, off = counts(code)
    held = f"{BUFFER}_held"
    lines = text.splitlines()
    drivers = {}
    for index, line in enumerate(lines):
        stripped = re.sub(r"\s\$.*$", "", line).strip()
        if not stripped or stripped[0].lower() != "x" or BUFFER not in stripped.lower():
            continue
        name, nodes, subckt, parameters = split_instance(stripped)
        match = THERM.match(nodes[-1]) if subckt.lower() == BUFFER else None
        if not match:
            continue
        if parameters:
            raise HeldCodeError(f"driver {name} already has parameters")
        line_number = int(match.group(1))
        if line_number in drivers:
            raise HeldCodeError(f"thermometer line T{line_number} has two drivers")
        drivers[line_number] = (index, name, nodes)
    if sorted(drivers) != list(range(LINES)):
        raise HeldCodeError(f"the logic deck drives {len(drivers)} thermometer lines, not {LINES}")

    # The register that holds the coarse code was loaded long before the run,
    # so each merged driver takes the held level through 1 kohm from the
    # operating point on. The RTL's own T0 and T126 outputs still leave the
    # logic on their bridges and are recorded, so the bench can check them.
    merged = [f"* {on} thermometer drivers on and {off} off, merged for a held coarse code",
              scaled_copy(find_subckt(cells, BUFFER).group(0), held).rstrip()]
    for line_number, copies, level in ((0, on, "{vdd}"), (LINES - 1, off, "0")):
        _, name, nodes = drivers[line_number]
        source = f"{nodes[0]}_held"
        merged.append(f"V{name[1:]}_level {source}_level 0 {level}")
        merged.append(f"R{name[1:]}_level {source}_level {source} 1k")
        merged.append(join_instance(name, [source, *nodes[1:]], held, [f"{SCALE}={copies}"]))
    removed = {index for index, _, _ in drivers.values()}
    first = min(removed)
    kept = [line for index, line in enumerate(lines) if index not in removed]
    position = sum(1 for index in range(first) if index not in removed)
    return "\n".join(kept[:position] + merged + kept[position:]) + "\n"


def held_buffer(cells):
    """The kit buffer's scaled copy, for a deck that drives the two merged
    lines itself. `cells` is SPICE text that holds the kit buffer."""
    return scaled_copy(find_subckt(cells, BUFFER).group(0), f"{BUFFER}_held")


def swap_logic(text, logic, decks=DECKS):
    """Loop deck text with its logic deck replaced by `logic` and every other
    relative .include made absolute, so the deck can live in the run folder."""
    swapped = 0

    def include(match):
        nonlocal swapped
        path = match.group(2).strip("\"'")
        if Path(path).name.lower() == LOGIC:
            swapped += 1
            return f"{match.group(1)}{logic}"
        if Path(path).is_absolute():
            return match.group(0)
        return f"{match.group(1)}{(Path(decks) / path).resolve()}"

    text = re.sub(r"^([ \t]*\.include[ \t]+)(\S+)[ \t]*$", include, text, flags=re.M | re.I)
    if swapped != 1:
        raise HeldCodeError(f"the loop deck includes {LOGIC} {swapped} times, not once")
    return text


def held_loop(folder, netlist, cells, code, decks=DECKS):
    """Writes the held-code netlist, logic deck and loop deck for a coarse code
    into `folder`, from the signoff netlist file `netlist`, the kit cell file
    `cells` and the decks under `decks`. Returns the paths of the netlist and of
    the loop deck, which take the places of the corner's netlist and of loop.sp
    in run_deck. The kit cell file is still included as before, and the loop
    deck's path is absolute, so run_deck takes it as it is."""
    folder = Path(folder)
    decks = Path(decks)
    merged = held_netlist(netlist, folder / f"cells_held_{code}.spice", code)
    logic = folder / f"logic_cosim_held_{code}.sp"
    logic.write_text(merge_drivers((decks / LOGIC).read_text(), code, Path(cells).read_text()))
    loop = folder / f"loop_held_{code}.sp"
    deck = swap_logic((decks / "loop.sp").read_text(), logic.resolve(), decks)
    deck, found = re.subn(r"^[ \t]*(wrdata[ \t].*)$", rf"\1 {CHECKED[0]} {CHECKED[1]}", deck, flags=re.M | re.I)
    if found != 1:
        raise HeldCodeError(f"the loop deck has {found} wrdata lines, not one")
    loop.write_text(deck)
    return merged, loop
