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


def netlist_lines(text):
    """Element lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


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
