# -----------------------------------------------------------------------------
# package.py      loop constants read from the RTL package
# -----------------------------------------------------------------------------

import ast
import operator
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONSTANTS = ("PHASE_WIDTH", "PHI_CLIP", "COEFF_FRAC", "BIAS_CYCLES", "BAND_BITS",
             "BAND_TRIAL_CYCLES", "BAND_SETTLE_CYCLES", "GAIN_CYCLES", "GAIN_FINE_LOW",
             "GAIN_FINE_HIGH", "GAIN_COUNT_MIN", "GAIN_COUNT_MAX", "GEAR_CYCLES", "GEAR_WINDOW",
             "LOCK_CYCLES", "LOCK_WINDOW", "UNLOCK_CYCLES", "UNLOCK_WINDOW", "UNLOCK_LIMIT",
             "RAIL_CYCLES", "RESTART_LIMIT", "DIVIDE_CYCLES")
GAINS = ("ALPHA_ACQ_NUM", "RHO_ACQ_NUM", "ALPHA_TRK_NUM", "RHO_TRK_NUM")

LOCALPARAM = re.compile(r"\blocalparam\b[^=;]*?\b(\w+)\s*=\s*([^;]+);")
SIZED = re.compile(r"\b\d*'s?([bdhoBDHO])([0-9a-fA-F_xzXZ]+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.FloorDiv: operator.floordiv, ast.Mod: operator.mod, ast.LShift: operator.lshift,
             ast.RShift: operator.rshift, ast.BitOr: operator.or_, ast.BitAnd: operator.and_,
             ast.Pow: operator.pow}


class PackageError(Exception):
    pass


def literal(match):
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(1).lower()]
    digits = match.group(2).replace("_", "")
    if re.search(r"[xzXZ]", digits):
        raise PackageError(f"unknown bits in {match.group(0)}")
    return str(int(digits, base))


def evaluate(text, known):
    """Integer value of a SystemVerilog constant expression of integers."""
    source = SIZED.sub(literal, text.strip())
    source = re.sub(r"\$clog2\s*\(", "clog2(", source)
    source = re.sub(r"(?<!/)/(?!/)", "//", source)
    source = re.sub(r"\b(\w+)'\s*\(", "(", source)  # casts such as SUM_WIDTH'(x)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise PackageError(f"cannot read the expression {text.strip()!r}")

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise PackageError(f"{text.strip()!r} names {node.id}, which is not defined before it")
            return known[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Call) and getattr(node.func, "id", "") == "clog2" and len(node.args) == 1:
            return max(0, (value(node.args[0]) - 1).bit_length())
        raise PackageError(f"cannot evaluate {text.strip()!r}")

    return value(tree)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_constants(*paths):
    """Every integer localparam of the files, in order; others are skipped."""
    known = {}
    for path in paths:
        try:
            text = strip_comments(Path(path).read_text())
        except OSError as error:
            raise PackageError(f"cannot read {path}: {error.strerror}")
        for name, expression in LOCALPARAM.findall(text):
            if "{" in expression:
                continue
            try:
                known[name] = evaluate(expression, known)
            except PackageError:
                continue
    return known


def load(package=ROOT / "rtl" / "vintap_pkg.sv", gains=ROOT / "rtl" / "vintap_gains.svh"):
    """Constants and gain numerators that the model needs, by name."""
    known = read_constants(gains, package)
    missing = [name for name in CONSTANTS + GAINS if name not in known]
    if missing:
        raise PackageError(f"{package} and {gains} do not define {', '.join(missing)}")
    values = {name: known[name] for name in CONSTANTS + GAINS}

    if values["GAIN_FINE_HIGH"] <= values["GAIN_FINE_LOW"]:
        raise PackageError("GAIN_FINE_HIGH is not above GAIN_FINE_LOW")
    if values["GAIN_COUNT_MIN"] <= 0 or values["GAIN_COUNT_MAX"] <= values["GAIN_COUNT_MIN"]:
        raise PackageError("GAIN_COUNT_MIN and GAIN_COUNT_MAX do not bound a positive range")
    if any(values[name] <= 0 for name in GAINS):
        raise PackageError("a gain numerator is not positive")
    for name in ("BIAS_CYCLES", "BAND_TRIAL_CYCLES", "GAIN_CYCLES", "GEAR_CYCLES",
                 "LOCK_CYCLES", "UNLOCK_CYCLES", "RAIL_CYCLES", "PHI_CLIP", "BAND_BITS"):
        if values[name] <= 0:
            raise PackageError(f"{name} is not positive")

    # the model also follows optional split or rounding constants when present
    for name, value in known.items():
        values.setdefault(name, value)
    return values
