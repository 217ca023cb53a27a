"""Logic of a cell from cells/library.py: Liberty function text,
sensitizing states and unateness of each input -> output arc.

The library writes functions as Python expressions over 0/1 ints with
`1-X` (not), `&`, `|`, `^`; they are parsed with `ast` and rewritten with
Liberty operators `!`, `&`, `|`, `^`.
"""
import ast
import itertools


class FunctionError(Exception):
    pass


def liberty_function(expr):
    """Python 0/1 expression -> Liberty boolean function string."""
    def walk(n):
        if isinstance(n, ast.Expression):
            return walk(n.body)
        if isinstance(n, ast.Name):
            return n.id
        if isinstance(n, ast.Constant) and n.value in (0, 1):
            return str(n.value)
        if isinstance(n, ast.BinOp):
            if isinstance(n.op, ast.Sub):
                if isinstance(n.left, ast.Constant) and n.left.value == 1:
                    return f"!({walk(n.right)})"
                raise FunctionError(f"subtraction other than 1-X in '{expr}'")
            op = {ast.BitAnd: "&", ast.BitOr: "|", ast.BitXor: "^"}.get(type(n.op))
            if op is None:
                raise FunctionError(f"operator {type(n.op).__name__} in '{expr}'")
            return f"({walk(n.left)}{op}{walk(n.right)})"
        raise FunctionError(f"cannot translate {ast.dump(n)} in '{expr}'")
    s = walk(ast.parse(expr, mode="eval"))
    if s.startswith("(") and _balanced(s[1:-1]):
        s = s[1:-1]
    return s


def _balanced(s):
    d = 0
    for ch in s:
        d += ch == "("
        d -= ch == ")"
        if d < 0:
            return False
    return d == 0


def evaluate(expr, values):
    return int(eval(compile(ast.parse(expr, mode="eval"), "<fn>", "eval"), {}, dict(values)))


def arcs(inputs, outputs):
    """[(inp, out, unate, [(state, sense), ...])] for every arc where `out`
    depends on `inp`.  state: dict of the other inputs; sense +1 (output
    follows the input) or -1.  Unate arcs get one state (the first
    sensitizing one in binary order); non-unate arcs get the first state of
    each sense (their tables take the worse of the two)."""
    res = []
    for o, expr in outputs.items():
        for i in inputs:
            others = [x for x in inputs if x != i]
            found = {}
            for vals in itertools.product((0, 1), repeat=len(others)):
                st = dict(zip(others, vals))
                f0 = evaluate(expr, dict(st, **{i: 0}))
                f1 = evaluate(expr, dict(st, **{i: 1}))
                if f0 != f1:
                    found.setdefault(+1 if f1 > f0 else -1, st)
            if not found:
                continue
            unate = ("non_unate" if len(found) == 2 else
                     "positive_unate" if +1 in found else "negative_unate")
            res.append((i, o, unate, [(found[s], s) for s in sorted(found, reverse=True)]))
    return res


def when(state):
    """Liberty `when` condition for an input assignment."""
    return " & ".join(k if v else f"!{k}" for k, v in state.items())


def sensitizing(inputs, outputs, inp):
    """Every state of the other inputs under which a transition of `inp`
    switches at least one output, in binary order: [(state, {output:
    sense})]; one run per state measures every output it sensitizes."""
    others = [x for x in inputs if x != inp]
    out = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, vals))
        sens = {}
        for o, expr in outputs.items():
            f0 = evaluate(expr, dict(st, **{inp: 0}))
            f1 = evaluate(expr, dict(st, **{inp: 1}))
            if f0 != f1:
                sens[o] = +1 if f1 > f0 else -1
        if sens:
            out.append((st, sens))
    return out
