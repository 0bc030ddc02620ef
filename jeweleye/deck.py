import ast
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from jeweleye.constants import EDGE

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class DeckError(RuntimeError):
    pass


# SIMULATOR SETTINGS

@dataclass(frozen=True)
class Settings:
    solver: str = "klu"
    xtrtol: int = 7  # XSPICE devices otherwise cut trtol to 1 and reject many steps
    max_step: float = 10e-12
    abstol: float = 1e-10
    vntol: float = 1e-5


# A 20 ps step limit moved clk edges by 3 ps against the first lane's settings, and 10 ps with the
# looser abstol and vntol kept them within 0.6 ps at less CPU time. Behind the delay lines clk_d and
# clk_e move by up to 1.8 ps, and only xtrtol=1 holds them within 1 ps, at 37 % more iterations.
LANE_SETTINGS = Settings()
FIRST_SETTINGS = Settings(solver="sparse", xtrtol=None, max_step=10e-12, abstol=None, vntol=None)


# DECK TEXT

def required_file(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise DeckError(f"{what} {path} is missing")
    return path


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def pwl(points):
    words = ["pwl("]
    for t, v in points:
        words.append(f"{t:.6e} {v:.6g}")
    words.append(")")
    return words


def symbol_points(symbols, times):
    """Points of an NRZ drive whose level changes at the given instants, edges centred on them."""
    points = [(0.0, 0.0)]
    level = 0.0
    for t, symbol in zip(times, symbols):
        if symbol == level:
            continue
        points += [(t - EDGE / 2, level), (t + EDGE / 2, symbol)]
        level = symbol
    return points


# TRIMMED FET MODELS
# ngspice copies every .model card of a kit FET subcircuit into each instance while it expands the
# netlist, and picks one bin per instance at set-up. A header whose models_fet.spice holds only the
# families and bins that the netlist can select gives the same circuit at a fraction of the set-up.

FET_MODELS = "models_fet.spice"
SCALE = 1e-6  # the kit's .option scale; instance sizes are in microns, bin limits in metres
BIN_MARGIN = 1e-6  # relative; a size on a bin edge keeps the bins on both sides
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def logical_lines(text):
    """Lines with their + continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw or raw.startswith("$") else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


class Undecided(ValueError):
    pass


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"[^\s{']*(?:\{[^}]*\}|'[^']*')|\S+", line)


def assignments(words):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}


def value(text, scope):
    """A literal number or a braced arithmetic expression of the parameters in scope."""
    text = text.strip()
    if NUMBER.fullmatch(text):
        return float(text)
    if len(text) > 1 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
        try:
            tree = ast.parse(text[1:-1], mode="eval")
        except SyntaxError:
            raise Undecided(text) from None
        return arithmetic(tree.body, scope)
    raise Undecided(text)


def arithmetic(node, scope):
    operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id.lower() in scope:
        return scope[node.id.lower()]
    if isinstance(node, ast.BinOp) and type(node.op) in operators:
        return operators[type(node.op)](arithmetic(node.left, scope), arithmetic(node.right, scope))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -arithmetic(node.operand, scope)
    raise Undecided(ast.dump(node))


def subcircuits(texts):
    """Bodies and parameter defaults of every .subckt in the texts; lines outside them go under None."""
    found = {None: {"params": {}, "lines": []}}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = tokens(line)
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = {"params": assignments(words[2:]), "lines": []}
            elif keyword == ".ends":
                current = None
            else:
                found[current]["lines"].append(words)
    return found


def instance_sizes(texts, families):
    """Sizes (l and w in metres, nf) of every instance of each kit family, or None for a family with a
    size that cannot be worked out from literals and subcircuit parameters."""
    circuits = subcircuits(texts)
    calls = {}
    for parent, circuit in circuits.items():
        for words in circuit["lines"]:
            if words[0][0] in "xX":
                positional = [word for word in words if "=" not in word]
                calls.setdefault(positional[-1].lower(), []).append((parent, assignments(words)))

    scopes = {None: [{}]}

    def scopes_of(name, depth=0):
        if name in scopes:
            return scopes[name]
        if depth > 20:
            raise Undecided(f"subcircuit {name} nests too deep")
        circuit, result = circuits[name], []
        for parent, given in calls.get(name, [(None, {})]):
            for outer in scopes_of(parent, depth + 1) if parent in circuits else [{}]:
                scope = {}
                for key, text in circuit["params"].items():
                    scope[key] = value(given[key], outer) if key in given else value(text, scope)
                for key, text in given.items():
                    scope.setdefault(key, value(text, outer))
                result.append(scope)
        scopes[name] = result
        return result

    sizes = {}
    for name, circuit in circuits.items():
        for words in circuit["lines"]:
            positional = [word for word in words if "=" not in word]
            family = positional[-1].lower()
            if words[0][0] not in "xX" or family not in families or sizes.get(family, set()) is None:
                continue
            given = assignments(words)
            try:
                for scope in scopes_of(name):
                    length, width = (value(given[key], scope) for key in ("l", "w"))
                    fingers = value(given.get("nf", "1"), scope)
                    sizes.setdefault(family, set()).add((length * SCALE, width * SCALE, fingers))
            except (Undecided, KeyError, ZeroDivisionError):
                sizes[family] = None
    return sizes


def fet_families(text):
    """Split models_fet.spice into the lines outside any subcircuit and, for each FET subcircuit, its
    lines ahead of the first .model card and its .model cards, each with its continuation lines."""
    outside, families = [], {}
    family = None
    for line in text.splitlines(keepends=True):
        word = line.split()[0].lower() if line.split() else ""
        if family is None:
            if word == ".subckt":
                family = {"name": line.split()[1].lower(), "head": [line], "cards": [], "tail": []}
            else:
                outside.append(line)
            continue
        if word == ".ends":
            family["tail"].append(line)
            families[family["name"]] = family
            outside.append(family)
            family = None
        elif word == ".model":
            family["cards"].append([line])
        elif family["cards"]:
            family["cards"][-1].append(line)
        else:
            family["head"].append(line)
    if family is not None:
        raise DeckError(f"{FET_MODELS} ends inside .subckt {family['name']}")
    return outside, families


def card_bin(card):
    """(lmin, lmax, wmin, wmax) of a .model card, or None when it is not binned."""
    text = re.sub(r"\s*=\s*", "=", " ".join(line.lstrip("+") for line in card)).lower()
    limits = []
    for key in ("lmin", "lmax", "wmin", "wmax"):
        found = re.search(rf"\b{key}=({NUMBER.pattern})", text)
        if not found:
            return None
        limits.append(float(found.group(1)))
    return tuple(limits)


def selects(card, sizes):
    limits = card_bin(card)
    if limits is None:
        return True
    lmin, lmax, wmin, wmax = limits
    low, high = 1 - BIN_MARGIN, 1 + BIN_MARGIN
    for l, w, nf in sizes:
        widths = {w, w / nf} if nf > 0 else {w}
        if lmin * low <= l <= lmax * high and any(wmin * low <= width <= wmax * high for width in widths):
            return True
    return False


def trim_fet_models(text, netlists):
    """Text of models_fet.spice with the families and bins that the netlist texts can select.

    A family whose instances all have literal sizes keeps the bins that hold one of them (by w, and
    by w/nf as ngspice's hsa mode bins); a family with any computed size keeps every bin."""
    outside, families = fet_families(text)
    sizes = instance_sizes(netlists, set(families))
    kept = {}
    for name, found in sizes.items():
        family = families[name]
        if found is None:
            kept[name] = family["cards"]
            continue
        cards = [card for card in family["cards"] if selects(card, found)]
        for size in found:
            if not any(card_bin(card) is not None and selects(card, {size}) for card in cards) and \
                    any(card_bin(card) is not None for card in family["cards"]):
                raise DeckError(f"{name} with l = {size[0] / SCALE:g} and w = {size[1] / SCALE:g} fits no bin "
                                f"of the kit")
        kept[name] = cards

    lines = []
    for part in outside:
        if isinstance(part, str):
            lines.append(part)
        elif part["name"] in kept:
            lines += part["head"] + [line for card in kept[part["name"]] for line in card] + part["tail"]
    return "".join(lines), {name: len(cards) for name, cards in kept.items()}


def trimmed_header(header, netlists, folder, texts=()):
    """Copy of the corner header in folder whose models_fet.spice include names a trimmed copy.

    netlists (files) and texts (deck text) hold every kit FET that the runs using the copy can
    contain. Every other line of the header is kept, with relative includes made absolute."""
    header = required_file(header, "corner header").resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    texts = [required_file(path, "netlist").read_text() for path in netlists] + list(texts)

    lines, found = [], 0
    for line in header.read_text().splitlines():
        include = re.match(r"""^(\s*\.include\s+)["']?([^"'\s]+)["']?\s*$""", line, re.I)
        if include:
            path = Path(include.group(2))
            path = path if path.is_absolute() else (header.parent / path).resolve()
            if path.name == FET_MODELS:
                source = required_file(path, "kit FET models")
                text, kept = trim_fet_models(source.read_text(), texts)
                path = folder / FET_MODELS
                path.write_text(text)
                found += 1
            line = f"{include.group(1)}{path}"
        lines.append(line)
    if found != 1:
        raise DeckError(f"corner header {header} has {found} includes of {FET_MODELS}, not one")
    copy = folder / "header_trimmed.spice"
    copy.write_text("\n".join(lines) + "\n")
    print("# kit FET bins kept: " + ", ".join(f"{name} {count}" for name, count in kept.items()), file=sys.stderr)
    return copy


def bench_header(header, netlists, folder):
    """Trimmed header for a command bench whose runs hold the netlists and the DAC fixture's loads."""
    from jeweleye import dac  # dac builds its decks through this module

    loads = dac.fixture(header, [], float(dac.header_vdd(header)))
    return trimmed_header(header, netlists, folder, texts=[loads])
