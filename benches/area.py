"""Layout area estimates of the analog cells from their devices' drawn sizes in the netlists (the datasheet's rule)."""
import ast
import operator
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
USAGE = "usage: area.py [TOP]   (TOP a cell of analog/, lecor_pll when none)"

# layout factor on each kind's drawn area: wells, taps and routing; plate margin; resistor heads and spacing
FACTOR = {"mos": 4.0, "mim": 1.3, "res": 3.0}
DIFFUSION_UM = 0.58
LEVELS_ABOVE = {"lecor_osc", "lecor_pll"}
KIT = "sky130_fd_pr__"


class AreaError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"a continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_params(tokens):
    """Positional tokens and name=value pairs of one line."""
    names = [t for t in tokens if "=" not in t]
    params = {}
    for t in tokens:
        if "=" in t:
            key, _, val = t.partition("=")
            if not key or not val:
                raise AreaError(f"garbled parameter {t!r}")
            params[key.lower()] = val
    return names, params


def read_cells(paths):
    """{subckt name: {"file", "params", "lines"}} from the netlist files."""
    cells, current = {}, None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            word = line.split()[0].lower()
            if word == ".subckt":
                names, params = split_params(line.split()[1:])
                if not names:
                    raise AreaError(f"{path}: a .subckt without a name")
                current = names[0]
                cells[current] = {"file": Path(path).stem, "params": params, "lines": []}
            elif word == ".ends":
                current = None
            elif current is not None:
                cells[current]["lines"].append(line)
    return cells


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.USub: operator.neg, ast.UAdd: operator.pos}


def value(text, env):
    """A size: a plain number or {expression} of numbers and the cell's parameters."""
    text = text.strip()
    expr = text[1:-1] if text.startswith("{") and text.endswith("}") else text
    try:
        tree = ast.parse(expr, mode="eval").body
    except SyntaxError:
        raise AreaError(f"unreadable size {text!r}") from None

    def ev(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in env:
                raise AreaError(f"size {text!r}: no parameter {node.id}")
            return env[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.operand))
        raise AreaError(f"unreadable size {text!r}")
    return ev(tree)


def resistor_width(model):
    m = re.search(r"res_\w*?_(\d+)p(\d+)$", model)
    if not m:
        raise AreaError(f"no body width in the resistor model {model}")
    return float(f"{m[1]}.{m[2]}")


def device_area(model, params, env):
    """(kind, drawn area in um2) of one kit device, before its multiplicity."""
    def size(key):
        if key not in params:
            raise AreaError(f"{model}: no {key}=")
        return value(params[key], env)
    name = model[len(KIT):]
    if "fet" in name:
        return "mos", size("w") * (size("l") + DIFFUSION_UM)
    if name.startswith("cap_mim"):
        return "mim", size("w") * size("l")
    if name.startswith("res_"):
        return "res", resistor_width(model) * size("l")
    raise AreaError(f"no area rule for {model}")


def instances(cells, name, env=None):
    """(model, its parameters as written, m evaluated, the cell's scope) for each x line of a cell."""
    if name not in cells:
        raise AreaError(f"no subckt {name}")
    cell = cells[name]
    scope = {k: value(v, {}) for k, v in cell["params"].items()}
    scope.update(env or {})
    for line in cell["lines"]:
        tokens = line.split()
        if tokens[0][0].lower() != "x":
            continue
        names, params = split_params(tokens)
        yield names[-1], params, value(params.get("m", "1"), scope), scope


def drawn(cells, name, env=None, stack=()):
    """{kind: drawn um2} of a cell with everything below it; ideal elements (R, C, L, sources) count nothing."""
    if name in stack:
        raise AreaError(f"{name} instantiates itself")
    sums = {}
    for model, params, mult, scope in instances(cells, name, env):
        if model.startswith(KIT):
            kind, area = device_area(model, params, scope)
            sums[kind] = sums.get(kind, 0.0) + mult * area
        else:
            inner = drawn(cells, model, {k: value(v, scope) for k, v in params.items()}, stack + (name,))
            for kind, area in inner.items():
                sums[kind] = sums.get(kind, 0.0) + mult * area
    return sums


def estimate(sums):
    return sum(FACTOR[kind] * area for kind, area in sums.items())


def leaf_instances(cells, top, env=None):
    """[(leaf cell, its parameters)] for every leaf instance under top, going down through the levels above."""
    out = []
    for model, params, mult, scope in instances(cells, top, env):
        if model.startswith(KIT):
            continue
        given = {k: value(v, scope) for k, v in params.items() if k != "m"}
        if model in LEVELS_ABOVE:
            out += leaf_instances(cells, model, given) * int(mult)
        else:
            out += [(model, given)] * int(mult)
    return out


def table(cells, top="lecor_pll"):
    """Rows (cell, instances, parameters, drawn sums, estimate of all instances) for each leaf cell under top."""
    rows = {}
    for model, given in leaf_instances(cells, top):
        key = (model, tuple(sorted(given.items())))
        rows.setdefault(key, 0)
        rows[key] += 1
    out = []
    for (model, given), count in rows.items():
        sums = drawn(cells, model, dict(given))
        out.append((model, count, dict(given), sums, count * estimate(sums)))
    return out


def main(top="lecor_pll"):
    cells = read_cells(sorted((ROOT / "analog").glob("*.spice")))
    if top not in cells:
        raise AreaError(f"no cell {top} in analog/")
    print("# estimate = 4 x transistors W (L + 0.58) + 1.3 x MIM plates + 3 x resistor bodies, from the netlists")
    print("cell instances parameters transistors_um2 mim_um2 resistors_um2 estimate_um2")
    total = 0.0
    for model, count, given, sums, area in table(cells, top):
        params = ",".join(f"{k}={v:g}" for k, v in sorted(given.items())) or "-"
        print(f"{model} {count} {params} " + " ".join(f"{count * sums.get(k, 0.0):.0f}" for k in ("mos", "mim", "res"))
              + f" {area:.0f}" + ("" if sums else "  # no kit devices"))
        total += area
    print(f"total {total:.0f}")


if __name__ == "__main__":
    if len(sys.argv) > 2:
        raise SystemExit(USAGE)
    try:
        main(*sys.argv[1:])
    except AreaError as e:
        raise SystemExit(f"area.py: {e}")
