"""Liberty as a small tree of groups, written with fixed number formatting, and a
minimal reader for the files we write (used by the accuracy check and the report).

Group(name, args, attrs, children): attrs is a list of (key, value, kind) where
kind is "s" (simple attribute `key : value;`) or "c" (complex `key(v1, v2);`).
Values are already formatted strings; use fnum/fvec/ftable to format numbers.
"""
import re

NUM_DIGITS = 6  # decimals for every table value (ns, pF, pJ, nW): 1 fs, 1 aF, 1 aJ


def fnum(x, digits=NUM_DIGITS):
    """Fixed decimal formatting; -0.000000 becomes 0.000000 (deterministic)."""
    s = f"{x:.{digits}f}"
    if float(s) == 0.0:
        s = f"{0.0:.{digits}f}"
    return s


def fvec(xs, digits=NUM_DIGITS):
    return '"' + ", ".join(fnum(x, digits) for x in xs) + '"'


class Group:
    def __init__(self, name, args=None, attrs=None, children=None):
        self.name = name
        self.args = list(args or [])
        self.attrs = list(attrs or [])
        self.children = list(children or [])

    def s(self, key, value):
        self.attrs.append((key, value, "s"))
        return self

    def c(self, key, *values):
        self.attrs.append((key, list(values), "c"))
        return self

    def add(self, child):
        self.children.append(child)
        return child

    def get(self, key):
        for k, v, _ in self.attrs:
            if k == key:
                return v
        return None

    def find(self, name, arg=None):
        return [g for g in self.children if g.name == name and (arg is None or (g.args and g.args[0] == arg))]

    def write(self, out, indent=0):
        pad = "    " * indent
        args = ", ".join(self.args)
        out.append(f"{pad}{self.name} ({args}) {{")
        for k, v, kind in self.attrs:
            if kind == "s":
                out.append(f"{pad}    {k} : {v};")
            elif k != "values" or len(v) <= 1:
                out.append(f"{pad}    {k}({', '.join(v)});")
            else:  # values(...) tables: one row per line, as the kit writes them
                out.append(f"{pad}    {k}({v[0]}, \\")
                for row in v[1:-1]:
                    out.append(f"{pad}        {row}, \\")
                out.append(f"{pad}        {v[-1]});")
        for ch in self.children:
            ch.write(out, indent + 1)
        out.append(f"{pad}}}")

    def text(self, header=""):
        out = [header.rstrip("\n")] if header else []
        self.write(out)
        return "\n".join(out) + "\n"


def q(s):
    return f'"{s}"'


def table(name, template, idx1, idx2, values):
    """NLDM table group; values[i][j] with i over idx1 (slew), j over idx2 (load)."""
    g = Group(name, [q(template)])
    g.c("index_1", fvec(idx1))
    g.c("index_2", fvec(idx2))
    g.c("values", *[fvec(row) for row in values])
    return g


# ---------------------------------------------------------------- reader
_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOK.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"liberty: cannot tokenise at {pos}: {text[pos:pos+30]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        tok = m.group(2) or m.group(3) or m.group(5)
        if tok is None:
            continue
        yield tok


def _unq(t):
    return t[1:-1] if t.startswith('"') else t


def parse(text):
    """Parse Liberty text into Group trees (attribute values unquoted strings).
    Returns the top-level group (the library)."""
    toks = list(_tokens(text))
    i = 0

    def statement(parent):
        nonlocal i
        name = toks[i]
        i += 1
        if toks[i] == ":":
            val = toks[i + 1]
            i += 2
            if i < len(toks) and toks[i] == ";":
                i += 1
            parent.attrs.append((name, _unq(val), "s"))
            return
        if toks[i] != "(":
            raise ValueError(f"liberty: expected '(' after {name}, got {toks[i]}")
        i += 1
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(_unq(toks[i]))
            i += 1
        i += 1
        if i < len(toks) and toks[i] == "{":
            i += 1
            g = Group(name, args)
            while toks[i] != "}":
                statement(g)
            i += 1
            parent.children.append(g)
        else:
            if i < len(toks) and toks[i] == ";":
                i += 1
            parent.attrs.append((name, args, "c"))

    root = Group("<root>")
    while i < len(toks):
        statement(root)
    if len(root.children) != 1:
        raise ValueError("liberty: expected exactly one top-level group")
    return root.children[0]


def nums(s):
    return [float(x) for x in s.replace(",", " ").split()]


def read_table(g):
    """(index_1, index_2, values) from a parsed table group."""
    i1 = nums(g.get("index_1")[0])
    i2 = nums(g.get("index_2")[0])
    vals = [nums(r) for r in g.get("values")]
    return i1, i2, vals


def interp(tab, x, y):
    """Bilinear interpolation (extrapolation at the edges) as STA tools do."""
    i1, i2, v = tab

    def seg(idx, t):
        k = 0
        while k < len(idx) - 2 and t > idx[k + 1]:
            k += 1
        return k, (t - idx[k]) / (idx[k + 1] - idx[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    return ((1 - fa) * (1 - fb) * v[a][b] + fa * (1 - fb) * v[a + 1][b]
            + (1 - fa) * fb * v[a][b + 1] + fa * fb * v[a + 1][b + 1])
