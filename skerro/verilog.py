"""Behavioural Verilog models of the Skerro cells, and a vector checker for them.

`write_verilog(spec)` returns the model text of one cell; `generate(name)` writes
it to `cells/<cell>/<cell>.v` (atomically, byte-identical on every run).

Two kinds of cell are modelled:

* combinational (buffers, gates): `assign` of the cell's Liberty `function`;
* domino (a cell with a CLK pin, `notes['style']` 'sfld' footless or 'ftd'
  footed): CLK low is precharge (X = 0), CLK high is evaluate.  In evaluate
  X rises when the pull-down function (the cell's function with CLK = 1, OR of
  the data inputs when no function is given) is 1 and then holds 1 until CLK
  falls, whatever the inputs do: the dynamic node does not recharge within an
  evaluate phase.  A footless domino with a pull-down input high during
  precharge drives X to x (precharge fights the pull-down); a footed one
  gives 0.

The models use only continuous assignments and one level-sensitive `always`
block: no UDPs, so Icarus and Verilator both take them.  Supplies follow the
kit's models (no supply ports) unless USE_POWER_PINS is defined, which adds
`inout VDD, VSS` for flows that connect them.

A cell may bring its own model (the pixel cells: latches, a counter bit, a
token pass, a pulse stretcher): `notes['verilog'] = {'body': ..., 'specify':
..., 'arcs': [(input, output), ...]}` gives the text between the port
declarations and `endmodule` (body: assignments and always blocks; specify:
the lines of the specify block, path delays and timing checks such as
$setup/$hold/$recovery/$removal), and such a cell may have several outputs
(ports: outputs first, then inputs, in pin order).  Its vectors come from
`notes['vectors']` (a list of input dicts, or a function returning one) and
their expected outputs from `notes['reference']` (a function of the input
sequence), so a SPICE check can apply the same walk;
`notes['vector_step_ns']` sets how long each vector is held before the
outputs are read (default 1 ns; the pulse stretcher, whose output depends on
the time since its input fell, uses skerro sim's vector period).

Specify blocks come from the typ Liberty (skerro.verilog_timing): delays at a
stated point of each lookup, edge-qualified paths for clocked arcs, and
$setuphold / $recrem / $width with a notifier for the constraints the Liberty
has; a cell not in the Liberty yet keeps PLACEHOLDER_DELAY.  A custom model may
name delays its body times itself (notes['verilog']['liberty'], tokens @NAME@
in the body) and the arcs whose path gives one edge only ('edge_only').
Models whose state can be forced (reset, set, a transparent enable) evaluate
once at time 0 after a zero delay, so a level held from time 0 takes effect.

`run_vectors(cell, vectors)` simulates a model with Icarus on a list of
(inputs, expected) pairs applied in order and returns (inputs, expected, got)
for each; `reference(spec, inputs_seq)` is the Python model of the same rules,
so a later SPICE check can produce and compare the same vectors.
"""
from __future__ import annotations

import re
import shutil
import tempfile
from pathlib import Path

from . import CELLS_DIR
from .cellspec import CellSpec, load
from .errors import SkerroError
from .fsutil import write_atomic as _write_atomic
from .pool import run_tool

PLACEHOLDER_DELAY = "(0.05, 0.05)"   # ns rise, fall; replaced by characterization

# ---------------------------------------------------------------------------
# Liberty function strings
# ---------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text: str) -> list[str]:
    out = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        pos = m.end()
        tok = m.group(1) or m.group(2) or m.group(3)
        if m.group(3) and tok not in "!'&*|+^()":
            raise SkerroError(f"function '{text}': unexpected character '{tok}'")
        out.append(tok)
    return out


def parse_function(text: str):
    """Parse a Liberty function into a tuple tree.

    Nodes: ('var', name), ('const', '0'|'1'), ('not', a), ('and'|'or'|'xor', [a, b, ...]).
    Precedence, high to low: ! and postfix ', ^, & * or juxtaposition, | +.
    """
    toks = _tokens(text)
    if not toks:
        raise SkerroError("empty function")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def starts_operand(t):
        return t is not None and (t in ("(", "!") or t[0].isalnum() or t[0] == "_")

    def or_expr():
        items = [and_expr()]
        while peek() in ("|", "+"):
            take()
            items.append(and_expr())
        return items[0] if len(items) == 1 else ("or", items)

    def and_expr():
        items = [xor_expr()]
        while True:
            if peek() in ("&", "*"):
                take()
            elif not starts_operand(peek()):
                break
            items.append(xor_expr())
        return items[0] if len(items) == 1 else ("and", items)

    def xor_expr():
        items = [unary()]
        while peek() == "^":
            take()
            items.append(unary())
        return items[0] if len(items) == 1 else ("xor", items)

    def unary():
        if peek() == "!":
            take()
            return ("not", unary())
        node = primary()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def primary():
        t = peek()
        if t is None:
            raise SkerroError(f"function '{text}': ends early")
        take()
        if t == "(":
            node = or_expr()
            if peek() != ")":
                raise SkerroError(f"function '{text}': missing ')'")
            take()
            return node
        if t in ("0", "1"):
            return ("const", t)
        if t[0].isalpha() or t[0] == "_":
            return ("var", t)
        raise SkerroError(f"function '{text}': unexpected '{t}'")

    tree = or_expr()
    if pos != len(toks):
        raise SkerroError(f"function '{text}': unexpected '{toks[pos]}'")
    return tree


def function_vars(tree) -> set[str]:
    kind = tree[0]
    if kind == "var":
        return {tree[1]}
    if kind == "const":
        return set()
    if kind == "not":
        return function_vars(tree[1])
    return set().union(*(function_vars(t) for t in tree[1]))


def to_verilog(tree) -> str:
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return "1'b" + tree[1]
    if kind == "not":
        return "~" + to_verilog(tree[1])
    op = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    return "(" + op.join(to_verilog(t) for t in tree[1]) + ")"


def substitute(tree, name: str, value: str):
    """The tree with variable `name` replaced by constant `value`."""
    kind = tree[0]
    if kind == "var":
        return ("const", value) if tree[1] == name else tree
    if kind == "const":
        return tree
    if kind == "not":
        return ("not", substitute(tree[1], name, value))
    return (kind, [substitute(t, name, value) for t in tree[1]])


def simplify(tree):
    """Fold constants: 1 & a -> a, 0 | a -> a, 0 & a -> 0, 1 | a -> 1, !const."""
    kind = tree[0]
    if kind in ("var", "const"):
        return tree
    if kind == "not":
        a = simplify(tree[1])
        if a[0] == "const":
            return ("const", "1" if a[1] == "0" else "0")
        return ("not", a)
    items = [simplify(t) for t in tree[1]]
    if kind in ("and", "or"):
        absorb, ident = ("0", "1") if kind == "and" else ("1", "0")
        if ("const", absorb) in items:
            return ("const", absorb)
        items = [t for t in items if t != ("const", ident)]
        if not items:
            return ("const", ident)
    if len(items) == 1:
        return items[0]
    return (kind, items)


def evaluate(tree, values: dict[str, str]) -> str:
    """Four-state value ('0', '1', 'x') of the tree, as Verilog would give it."""
    kind = tree[0]
    if kind == "var":
        v = values[tree[1]]
        return v if v in ("0", "1") else "x"
    if kind == "const":
        return tree[1]
    if kind == "not":
        v = evaluate(tree[1], values)
        return {"0": "1", "1": "0"}.get(v, "x")
    vals = [evaluate(t, values) for t in tree[1]]
    if kind == "and":
        return "0" if "0" in vals else ("x" if "x" in vals else "1")
    if kind == "or":
        return "1" if "1" in vals else ("x" if "x" in vals else "0")
    if "x" in vals:
        return "x"
    return str(sum(v == "1" for v in vals) % 2)


# ---------------------------------------------------------------------------
# Cell kinds
# ---------------------------------------------------------------------------

def _spec(cell) -> CellSpec:
    return cell if isinstance(cell, CellSpec) else load(cell).CELL


def inputs(spec: CellSpec) -> list[str]:
    return [p.name for p in spec.signal_pins if p.direction.upper() == "INPUT"]


def outputs(spec: CellSpec) -> list[str]:
    """Every output pin, in pin order (a cell with its own model may have several)."""
    return [p.name for p in spec.signal_pins if p.direction.upper() == "OUTPUT"]


def custom_model(spec: CellSpec) -> dict | None:
    """The cell's own model text (notes['verilog']), or None for the built-in kinds."""
    m = (spec.notes or {}).get("verilog")
    if m is None:
        return None
    if not isinstance(m, dict) or not m.get("specify"):
        raise SkerroError(f"{spec.name}: notes['verilog'] must be a dict with at least 'specify'")
    return m


def arcs(spec: CellSpec) -> list[tuple[str, str]]:
    """(input, output) pairs the model has a specify path for."""
    m = custom_model(spec)
    if m is not None and m.get("arcs") is not None:
        return [tuple(a) for a in m["arcs"]]
    out = output(spec)
    return [(n, out) for n in inputs(spec)]


def missing_arcs(spec: CellSpec, text: str) -> list[str]:
    """What a model text lacks: a specify path for every arc, and for an input
    with no path (a sequential cell's data or load select) a $setup/$hold check."""
    out = [f"no path ({n} => {o})" for n, o in arcs(spec) if not has_path(text, n, o)]
    for n in inputs(spec):
        if n in {a for a, _ in arcs(spec)}:
            continue
        if not re.search(rf"\$(setup|hold|setuphold)\([^;]*\b{n}\b", text):
            out.append(f"{n}: no path and no $setup/$hold check")
    return out


def has_path(text: str, n: str, o: str) -> bool:
    """A specify path from n to o: (n => o), (n +=> o), (posedge n => (o : ...))."""
    return re.search(rf"\((?:(?:pos|neg)edge )?{n} [+-]?=> \(?{o}\b[^;]*\) =", text) is not None


ICARUS_TIMING_NOTICE = "Timing checks are not supported"


def icarus_warnings(stderr: str) -> list[str]:
    """Icarus warnings other than its notice that it parses but does not simulate
    timing checks (given once per $setup/$hold/$recovery/$removal/$width)."""
    return [ln for ln in stderr.splitlines() if "warning" in ln.lower() and ICARUS_TIMING_NOTICE not in ln]


_DELAY = re.compile(r"\) = \(([0-9.]+), ([0-9.]+)\);")


def vector_step(spec: CellSpec, source: str | None = None) -> float:
    """ns each vector is held before the outputs are read: notes['vector_step_ns'],
    else the smallest whole ns (at least 1) longer than every path delay of the
    model text (the characterized delays can exceed 1 ns)."""
    own = (spec.notes or {}).get("vector_step_ns")
    if own is not None:
        return float(own)
    longest = max((float(v) for m in _DELAY.finditer(source or "") for v in m.groups()), default=0.0)
    return float(max(1, int(longest) + 1))


def output(spec: CellSpec) -> str:
    outs = [p.name for p in spec.signal_pins if p.direction.upper() == "OUTPUT"]
    if len(outs) != 1:
        raise SkerroError(f"{spec.name}: Verilog model needs exactly one output pin, has {outs}")
    return outs[0]


# Domino circuit styles (skerro.domino) by precharge behaviour: a footed style
# (clocked foot or clocked tail) tolerates inputs high in precharge and models
# as 'ftd'; a footless one ('sfld' class) does not.
DOMINO_CLASS = {"sfld": "sfld", "ftd": "ftd", "ck": "sfld", "df": "sfld", "lck": "ftd"}


def domino_style(spec: CellSpec) -> str | None:
    """'sfld' (footless) / 'ftd' (footed) for a domino cell, None for a
    combinational one; a circuit style of skerro.domino maps to its class."""
    style = (spec.notes or {}).get("style")
    if style in DOMINO_CLASS:
        return DOMINO_CLASS[style]
    if style is not None:
        raise SkerroError(f"{spec.name}: notes['style'] = {style!r}, expected one of {sorted(DOMINO_CLASS)}")
    if "CLK" not in inputs(spec):
        return None
    for s in ("sfld", "ftd"):
        if re.search(rf"_{s}(_|$)", spec.name):
            return s
    raise SkerroError(f"{spec.name}: has a CLK pin but no notes['style'] ('sfld' or 'ftd')")


def data_inputs(spec: CellSpec) -> list[str]:
    return [n for n in inputs(spec) if n != "CLK"]


def function_tree(spec: CellSpec):
    """Parsed function of the output; for a domino, the pull-down (CLK = 1)."""
    ins = inputs(spec)
    style = domino_style(spec)
    if spec.function.strip():
        tree = parse_function(spec.function)
    elif style:
        tree = ("or", [("var", n) for n in data_inputs(spec)])
    else:
        raise SkerroError(f"{spec.name}: no function")
    unknown = function_vars(tree) - set(ins)
    if unknown:
        raise SkerroError(f"{spec.name}: function uses {sorted(unknown)}, not input pins")
    if style:
        tree = simplify(substitute(tree, "CLK", "1"))
    return tree


# ---------------------------------------------------------------------------
# Model text
# ---------------------------------------------------------------------------

def _write_custom(spec: CellSpec, m: dict) -> str:
    outs, ins = outputs(spec), inputs(spec)
    if not outs:
        raise SkerroError(f"{spec.name}: no output pin")
    L = [
        f"// {spec.name}: {spec.summary}",
        f"// Behavioural model written by skerro.verilog from cells/{spec.name}/{spec.name}.py;",
        "// do not edit, regenerate with skerro.verilog.generate().",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {spec.name} ({', '.join(outs + ins)}",
        "`ifdef USE_POWER_PINS",
        "    , VDD, VSS",
        "`endif",
        ");",
    ]
    L += [f"    output {n};" for n in outs]
    L += [f"    input {n};" for n in ins]
    L += ["`ifdef USE_POWER_PINS", "    inout VDD;", "    inout VSS;", "`endif", ""]
    body = m.get("body")
    for token, (out, rel, kind, corner) in (m.get("liberty") or {}).items():
        # a delay the body times itself (the stretcher's hold), from the Liberty
        from .verilog_timing import arc_delay
        body = body.replace(f"@{token}@", f"{arc_delay(spec.name, out, rel, kind, corner):.4f}")
    if body is not None and re.search(r"@[A-Z_]+@", body):
        raise SkerroError(f"{spec.name}: model body has an unfilled {re.search(r'@[A-Z_]+@', body).group()}")
    if body is None:
        out = output(spec)
        body = f"// Function: {out} = {spec.function.strip()}\nassign {out} = {to_verilog(function_tree(spec))};"
    L += ["    " + ln if ln.strip() else "" for ln in body.strip("\n").splitlines()]
    placeholder = [ln.strip() for ln in m["specify"].strip("\n").splitlines() if ln.strip()]
    L += _specify(spec, outs, placeholder, m.get("edge_only"))
    return "\n".join(L)


def _specify(spec: CellSpec, outs: list[str], placeholder: list[str], edge_only=None) -> list[str]:
    """The specify block: the typ Liberty's delays and checks (skerro.verilog_timing),
    or the placeholder lines for a cell not characterized yet."""
    from . import verilog_timing as VT
    got = VT.specify_from_liberty(spec.name, outs, edge_only)
    L = [""]
    if got is None:
        L += [
            "    // Path delays (ns, rise/fall) and timing-check limits (ns):",
            f"    // {VT.PLACEHOLDER_NOTE}; the Liberty timing replaces them.",
        ]
        lines = placeholder
    else:
        paths, checks, notes = got
        L += [
            "    // Path delays (ns, rise/fall) and timing-check limits (ns): characterized typ values",
            f"    // from lib/{VT.liberty_path('typ').name}, lookup values at the",
        ]
        words, *points = VT.stated_point()
        L += [f"    // {words}:"] + [f"    //   {p}" for p in points]
        L += [
            "    // An SDF written from the same Liberty (OpenSTA write_sdf) sets the delays",
            "    // for the real slew and load.",
        ]
        lines = paths + notes + checks
        if checks:
            L += [
                "    /* verilator lint_off UNUSEDSIGNAL */",
                "    /* verilator lint_off UNDRIVEN */",
                f"    reg {VT.NOTIFIER};   // toggled by a timing-check violation",
                "    /* verilator lint_on UNDRIVEN */",
                "    /* verilator lint_on UNUSEDSIGNAL */",
            ]
    L += ["    /* verilator lint_off SPECIFYIGN */", "    specify"]
    L += ["        " + ln for ln in lines]
    L += [
        "    endspecify",
        "    /* verilator lint_on SPECIFYIGN */",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return L


def write_verilog(spec: CellSpec) -> str:
    m = custom_model(spec)
    if m is not None:
        return _write_custom(spec, m)
    out = output(spec)
    ins = inputs(spec)
    style = domino_style(spec)
    tree = function_tree(spec)
    ports = ", ".join([out] + ins)

    L = [
        f"// {spec.name}: {spec.summary}",
        f"// Behavioural model written by skerro.verilog from cells/{spec.name}/{spec.name}.py;",
        "// do not edit, regenerate with skerro.verilog.generate().",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {spec.name} ({ports}",
        "`ifdef USE_POWER_PINS",
        "    , VDD, VSS",
        "`endif",
        ");",
        f"    output {out};",
    ]
    L += [f"    input {n};" for n in ins]
    L += [
        "`ifdef USE_POWER_PINS",
        "    inout VDD;",
        "    inout VSS;",
        "`endif",
        "",
    ]
    if style is None:
        L += [
            f"    // Function: {out} = {spec.function.strip()}",
            f"    assign {out} = {to_verilog(tree)};",
        ]
    else:
        foot = ("footless: a pull-down input high in precharge fights the precharge, "
                f"{out} = x" if style == "sfld" else
                f"footed: the foot device is off in precharge, {out} = 0")
        L += [
            f"    // Domino ({style}): CLK low precharges ({out} = 0), CLK high evaluates.",
        ] + ([f"    // Circuit style {spec.notes['style']} (skerro.domino), modelled as "
              + ("footed: inputs may be high while CLK is low" if style == "ftd"
                 else "footless: inputs must be low while CLK is low") + "."]
             if (spec.notes or {}).get("style") != style else []) + [
            f"    // {foot}.",
            f"    // In evaluate {out} rises when pd is 1 and holds 1 until CLK falls",
            "    // (the discharged dynamic node does not recover within the phase).",
            f"    wire pd = {to_verilog(tree)};",
            "    reg  q;",
            "",
            "    always @(CLK or pd) begin",
            "        if (CLK === 1'b0)",
        ]
        if style == "sfld":
            L += ["            q = (pd === 1'b0) ? 1'b0 : 1'bx;"]
        else:
            L += ["            q = 1'b0;"]
        L += [
            "        else if (CLK === 1'b1)",
            "            q = q | pd;",
            "        else",
            "            q = 1'bx;",
            "    end",
            "",
            f"    assign {out} = q;",
        ]
    L += _specify(spec, [out], [f"({n} => {out}) = {PLACEHOLDER_DELAY};" for n in ins])
    return "\n".join(L)


def verilog_path(name: str) -> Path:
    return CELLS_DIR / name / f"{name}.v"


def generate(cell) -> Path:
    """Write cells/<cell>/<cell>.v; returns the path."""
    spec = _spec(cell)
    path = verilog_path(spec.name)
    _write_atomic(path, write_verilog(spec))
    return path


# ---------------------------------------------------------------------------
# Reference model and vectors
# ---------------------------------------------------------------------------

def reference(cell, inputs_seq: list[dict[str, str]], state: str = "x") -> list[dict[str, str]]:
    """Expected outputs of the model for input vectors applied in order.

    Each vector gives every input pin a value '0', '1' or 'x'; `state` is the
    domino's output before the first vector (unknown by default).
    """
    spec = _spec(cell)
    ref = (spec.notes or {}).get("reference")
    if ref is not None:
        return [dict(o) for o in ref(inputs_seq)]
    out = output(spec)
    tree = function_tree(spec)
    style = domino_style(spec)
    q = state
    res = []
    for vec in inputs_seq:
        if style is None:
            res.append({out: evaluate(tree, vec)})
            continue
        pd = evaluate(tree, vec)
        clk = vec["CLK"]
        if clk == "0":
            q = "0" if (style == "ftd" or pd == "0") else "x"
        elif clk == "1":
            q = "1" if "1" in (q, pd) else ("0" if q == pd == "0" else "x")
        else:
            q = "x"
        res.append({out: q})
    return res


def standard_vectors(cell) -> list[tuple[dict[str, str], dict[str, str]]]:
    """The check sequence for a cell as (inputs, expected) pairs.

    Combinational: the whole truth table (up to 10 inputs).  Domino: precharge,
    evaluate low, each data input high alone, all high, back to precharge,
    monotonic hold, and inputs high during precharge.
    """
    spec = _spec(cell)
    ins = inputs(spec)
    seq: list[dict[str, str]] = []
    own = (spec.notes or {}).get("vectors")
    if own is not None:
        # a sequential cell's own walk (every state, every control input)
        seq = [dict(v) for v in (own() if callable(own) else own)]
        for i, v in enumerate(seq):
            if set(v) != set(ins):
                raise SkerroError(f"{spec.name}: vector {i} sets {sorted(v)}, inputs are {sorted(ins)}")
        return list(zip(seq, reference(spec, seq)))
    if domino_style(spec) is None:
        if len(ins) > 10:
            raise SkerroError(f"{spec.name}: {len(ins)} inputs, too many for a truth table")
        for i in range(2 ** len(ins)):
            seq.append({n: str((i >> k) & 1) for k, n in enumerate(reversed(ins))})
    else:
        d = data_inputs(spec)

        def v(clk, high=()):
            return {**{n: ("1" if n in high else "0") for n in d}, "CLK": clk}

        seq.append(v("0"))                      # precharge
        seq.append(v("1"))                      # evaluate, nothing high
        for n in d:
            seq += [v("0"), v("1"), v("1", [n]), v("1")]   # rise, then hold after input falls
        seq += [v("0"), v("1", d), v("0", [])]  # all high, then precharge
        for n in d:
            seq += [v("0", [n]), v("0"), v("1")]    # input high in precharge
    return list(zip(seq, reference(spec, seq)))


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def _testbench(spec: CellSpec, vectors, source: str | None = None) -> str:
    outs = outputs(spec) if custom_model(spec) is not None else [output(spec)]
    out = ", ".join(outs)
    fmt = " ".join(["%b"] * len(outs))
    step = f"{vector_step(spec, source):g}"
    ins = inputs(spec)
    L = ["`timescale 1ns/1ps", "module skerro_tb;"]
    L += [f"    reg {n};" for n in ins]
    L += [f"    wire {o};" for o in outs]
    conns = ", ".join(f".{n}({n})" for n in outs + ins)
    L += [f"    {spec.name} dut ({conns});", "    initial begin"]
    for i, (vec, _exp) in enumerate(vectors):
        missing = set(ins) - set(vec)
        if missing:
            raise SkerroError(f"vector {i}: no value for {sorted(missing)}")
        sets = " ".join(f"{n} = 1'b{vec[n]};" for n in ins)
        L += [f"        {sets}", f"        #{step};",
              f'        $display("SKR %0d {fmt}", {i}, {out});']
    L += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(L)


def _run(cmd: list[str], cwd: Path) -> str:
    if shutil.which(cmd[0]) is None:
        raise SkerroError(f"{cmd[0]} not found on PATH")
    r = run_tool(cmd, cwd=cwd, capture_output=True, text=True)
    if r.returncode != 0:
        raise SkerroError(f"{' '.join(cmd)} failed: {(r.stderr or r.stdout).strip()}")
    return r.stdout


def run_vectors(cell, vectors, *, source: str | None = None,
                workdir: Path | None = None) -> list[tuple[dict, dict | None, dict]]:
    """Simulate a cell model with Icarus Verilog on vectors applied in order.

    `vectors` is a list of (inputs, expected) pairs: inputs maps every input pin
    to '0'/'1'/'x', expected maps the output pin to its value (or is None).
    `source` is model text to use instead of the cell's written model (the
    text write_verilog gives when the .v file is absent).  Returns
    (inputs, expected, got) for each vector; got maps the output to
    '0'/'1'/'x'/'z'.  See `mismatches` to compare.
    """
    spec = _spec(cell)
    outs = outputs(spec) if custom_model(spec) is not None else [output(spec)]
    vectors = [(dict(v), e) for v, e in vectors]
    if source is None:
        p = verilog_path(spec.name)
        source = p.read_text() if p.is_file() else write_verilog(spec)
    tmp = None
    if workdir is None:
        tmp = tempfile.TemporaryDirectory(prefix="skerro_vec_")
        workdir = Path(tmp.name)
    try:
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "model.v").write_text(source)
        (workdir / "tb.v").write_text(_testbench(spec, vectors, source))
        _run(["iverilog", "-g2012", "-gspecify", "-s", "skerro_tb", "-o", "sim.vvp",
              "tb.v", "model.v"], workdir)
        text = _run(["vvp", "-n", "sim.vvp"], workdir)
    finally:
        if tmp is not None:
            tmp.cleanup()
    got: dict[int, dict] = {}
    for line in text.splitlines():
        f = line.split()
        if len(f) == 2 + len(outs) and f[0] == "SKR":
            got[int(f[1])] = {o: val.lower() for o, val in zip(outs, f[2:])}
    if len(got) != len(vectors):
        raise SkerroError(f"{spec.name}: simulation printed {len(got)} of {len(vectors)} vectors")
    return [(v, e, got[i]) for i, (v, e) in enumerate(vectors)]


def mismatches(results) -> list[tuple[dict, dict, dict]]:
    """The results whose got differs from a given expected (exact 4-state match)."""
    return [r for r in results if r[1] is not None and r[1] != r[2]]
