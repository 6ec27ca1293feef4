"""SPICE numbers, read as ngspice reads them, and refused where a reading would be a guess.

A number, then at most one scale factor, then at most one unit: 1.5k, 2um, 10kohm, 1mil.
ngspice ignores any letters after a number; this reader takes only the units below, so that
'2uu', '1x' and '1u2' are refused instead of read as 2e-6, 1 and 1e-6.
"""

import math
from pathlib import Path
import re

# scale factors, as in the ngspice manual's section on values; meg and mil before m
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
# units a netlist or bench print may carry after the scale
UNITS = ("ohm", "hz", "v", "a", "s", "f", "h", "m")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(ohm|hz|[vasfhm])?\Z",
                    re.IGNORECASE | re.ASCII)


def value(text):
    """The number that TEXT stands for; ValueError when it is not one SPICE reads the same way."""
    if not isinstance(text, str):
        raise ValueError(f"{text!r} is not a SPICE number")
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    number, scale, _ = match.groups()
    result = float(number) * SCALES[scale.lower()] if scale else float(number)
    if not math.isfinite(result):
        raise ValueError(f"{text!r} is not a finite number")
    return result


def statements(text):
    """(line number, text) of each statement of a netlist, '+' lines joined and comments dropped.

    A '+' after a comment or blank line is refused, since ngspice joins it past the comment and
    KLayout joins it to the comment."""
    found, joinable = [], False
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|(?:^|\s)\$", raw, maxsplit=1)[0].strip()
        if raw.lstrip().startswith("*") or not line:
            joinable = False
        elif line.startswith("+"):
            if not joinable:
                raise ValueError(f"line {number}: '+' continues no statement")
            found[-1] = (found[-1][0], f"{found[-1][1]} {line[1:].strip()}".strip())
        else:
            found.append((number, line))
            joinable = True
    return found


def call(line):
    """Positional words and name=value parameters of one element line, names in lower case.

    A word after the first parameter, a parameter given twice or a value that is no number is refused."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    words = [token for token in tokens if "=" not in token]
    if tokens[:len(words)] != words:
        raise ValueError(f"can't read '{line}' (a word after the parameters)")
    parameters = {}
    for token in tokens[len(words):]:
        name, _, text = token.partition("=")
        if not name or name.lower() in parameters:
            raise ValueError(f"can't read '{token}'")
        parameters[name.lower()] = value(text)
    return words, parameters


def subcircuit(path, cell):
    """Statements inside the one .subckt CELL of the netlist at PATH, up to its .ends."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the netlist ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: cannot read the netlist (not text)") from None
    try:
        lines = statements(text)
    except ValueError as error:
        raise ValueError(f"{path}, {error}") from None
    starts = [index for index, (_, line) in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise ValueError(f"{path}: expected one .subckt {cell}, found {len(starts)}")
    body = []
    for number, line in lines[starts[0] + 1:]:
        if line.lower().split()[0] == ".ends":
            return body
        body.append((number, line))
    raise ValueError(f"{path}: .subckt {cell} has no .ends")
