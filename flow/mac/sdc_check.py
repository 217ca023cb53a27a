"""Check the MAC flows' constraints and settings against the mission: the 8x8
MAC on sky130_cl7 (DETFF, data on both edges) beside the same RTL on
sky130_fd_sc_hd with dfxtp_1 at the doubled clock (the same data rate).

In, for each flow (MAC_LIB=cl7|hd): the effective make settings, as ORFS
includes them (flow/mac/config.mk, then the platform's config.mk:
platform/sky130_cl7, which `make platform` assembles into
build/platform/sky130_cl7 with the views/ Liberty, and
$FLOW_HOME/platforms/sky130hd); its SDC_FILE (flow/mac/constraint_<lib>.sdc);
the platform's Tcl; the library-level attributes of its LIB_FILES.
Compared (one line per item, `[sdc-check] item: PASS|FAIL ...`):
  sdc      every command, parsed into (command, options, objects) with its
           numbers apart: the same commands in both files; create_clock
           -period/-waveform: hd x 2 == cl7, and cl7 10 ns, hd 5 ns (the
           mission); every other number (input/output delay, load,
           transition, uncertainty, latency, derate, limit) equal: both
           blocks take one data item per 5 ns, so the I/O budgets and loads
           are the same absolute values (a DETFF input path launched at the
           rising edge is captured at the falling edge 5 ns later, as the hd
           flop's at the next rising edge).  Cell and library names compare
           without their prefix (sky130_cl7__buf_2 == sky130_fd_sc_hd__buf_2).
  make     every variable of either flow: the same text, or listed in DIFFER
           with its reason and, where it can be, a check of that reason;
           the make arguments flow/mac/sweep.py's run_flow passes: only
           MAC_LIB, FLOW_VARIANT and PLATFORM_DIR may depend on the library.
  tcl      setRC.tcl (layer/via RC, wire RC layers) and fastroute.tcl
           command by command; every other platform Tcl (the hooks that
           differ: tracks, PDN, taps, dont_use, pins) has no timing, RC,
           limit or derate command.
  liberty  units, thresholds, slew derate, nominal PVT, default limits,
           k_ derates: equal (pin max_transition/max_capacitance are each
           cell's characterized limits: the libraries being compared).
The sky130_cl7 RCX_RULES is the sky130hd file (flow/platform.py copies it).
Exit 0 if all pass, 1 on a mismatch, 2 on bad input (a missing or
unparsable file: one line naming it).
CLI: python3 -m flow.mac.sdc_check [--config flow/mac/config.mk]
       [--cl7-platform DIR] [--cl7-views DIR] [--hd-platform DIR] [--sweep PY]
"""
import argparse
import ast
import fnmatch
import functools
import glob
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = os.path.join(ROOT, "flow", "mac", "config.mk")
SWEEP = os.path.join(ROOT, "flow", "mac", "sweep.py")
PLATFORM = {"cl7": os.path.join(ROOT, "platform", "sky130_cl7"),
            "hd": os.path.join(FLOW_HOME, "platforms", "sky130hd")}
VIEWS = os.path.join(ROOT, "views")
PREFIX = {"cl7": "sky130_cl7__", "hd": "sky130_fd_sc_hd__"}
# the mission: the DETFF clock, and hd at twice its frequency
MISSION = {"cl7": 10.0, "hd": 5.0}
SCALED = {("create_clock", "-period"), ("create_clock", "-waveform")}
REQUIRED = ("create_clock", "set_input_delay", "set_output_delay", "set_load")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- Tcl / SDC
def read(path):
    try:
        with open(path) as f:
            return f.read()
    except FileNotFoundError:
        raise CheckError(f"{path}: missing")
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"{path}: unreadable ({e.__class__.__name__})")


def close(text, i, path, line):
    """Index after the brace, bracket or quote group opening at text[i]."""
    open_, shut = {"{": "{}", "[": "[]", '"': '""'}[text[i]]
    depth, j = 0, i
    while j < len(text):
        c = text[j]
        if c == "\\":
            j += 2
            continue
        if open_ == '"' and c == '"' and j > i:
            return j + 1
        if open_ != '"' and c == open_:
            depth += 1
        elif c == shut and open_ != '"':
            depth -= 1
            if depth == 0:
                return j + 1
        elif c == "[" and open_ != "{":
            j = close(text, j, path, line) - 1
        j += 1
    raise CheckError(f"{path}:{line}: unbalanced {open_}")


def tcl_commands(text, path):
    """[(line, [word])]: Tcl commands split on newlines and `;`, with `#`
    comments, `\\` continuations, {braced} (braces removed), "quoted" and
    [bracketed] words (kept as written)."""
    cmds, words, i, line, at = [], [], 0, 1, 1
    while i < len(text):
        c = text[i]
        if c == "\\" and text[i + 1:i + 2] == "\n":
            i, line = i + 2, line + 1
        elif c in " \t\r":
            i += 1
        elif c in "\n;":
            if words:
                cmds.append((at, words))
                words = []
            line += c == "\n"
            i += 1
        elif c == "#" and not words:
            while i < len(text) and text[i] != "\n":
                if text[i] == "\\":
                    line += text[i + 1:i + 2] == "\n"
                    i += 1
                i += 1
        else:
            if not words:
                at = line
            j = i
            while j < len(text) and text[j] not in " \t\r\n;":
                if text[j] in "{[\"" and (text[j] == "[" or j == i):
                    j = close(text, j, path, line)
                    if text[i] in "{\"" and j < len(text) and text[j] not in " \t\r\n;":
                        raise CheckError(f"{path}:{line}: extra characters after close-{text[i]}")
                elif text[j] == "\\":
                    j += 2
                else:
                    j += 1
            w = text[i:j]
            line += w.count("\n")
            words.append(w[1:-1] if w[0] in "{\"" and len(w) > 1 else w)
            if w[0] == "{":
                words[-1] = ("{}", words[-1])     # braced: no substitution
            i = j
    if words:
        cmds.append((at, words))
    return cmds


def number(w):
    try:
        v = float(w)
        return v if math.isfinite(v) else None
    except (TypeError, ValueError):
        return None


def expr(s, path, line):
    """A Tcl expr of numbers and + - * / ( )."""
    if not re.fullmatch(r"[\d.eE+\-*/() \t]+", s):
        raise CheckError(f"{path}:{line}: cannot evaluate expr '{s}'")
    try:
        return repr(float(eval(s, {"__builtins__": {}})))   # digits and operators only
    except (SyntaxError, ZeroDivisionError, TypeError):
        raise CheckError(f"{path}:{line}: cannot evaluate expr '{s}'")


def subst(w, tvars, path, line):
    """Tcl substitution of one word: $var, ${var}, [expr ...]; other
    [commands] (object queries) kept with their words normalized."""
    if isinstance(w, tuple):
        return w[1]
    out, i = [], 0
    while i < len(w):
        c = w[i]
        if c == "\\":
            out.append(w[i + 1:i + 2])
            i += 2
        elif c == "$":
            m = re.match(r"\$(?:\{([^}]*)\}|(\w+))", w[i:])
            name = m and (m.group(1) or m.group(2))
            if name not in tvars:
                raise CheckError(f"{path}:{line}: unknown variable in '{w}'")
            out.append(tvars[name])
            i += m.end()
        elif c == "[":
            j = close(w, i, path, line)
            inner = tcl_commands(w[i + 1:j - 1], path)
            if len(inner) != 1:
                raise CheckError(f"{path}:{line}: cannot parse '{w[i:j]}'")
            iw = inner[0][1]
            if iw[0] == "expr":     # expr substitutes its braced arguments itself
                s = " ".join(subst(x[1] if isinstance(x, tuple) else x, tvars, path, line)
                             for x in iw[1:])
                out.append(expr(s, path, line))
            else:
                iw = [subst(x, tvars, path, line) for x in iw]
                out.append("[" + " ".join("{%s}" % x if " " in x and x[0] != "[" else x
                                          for x in iw) + "]")
            i = j
        else:
            out.append(c)
            i += 1
    return "".join(out)


# SDC commands: their options without a value (all other options take one)
FLAGS = {
    "create_clock": {"-add"},
    "create_generated_clock": {"-add", "-invert", "-combinational"},
    "set_input_delay": {"-clock_fall", "-level_sensitive", "-rise", "-fall", "-max", "-min",
                        "-add_delay", "-network_latency_included", "-source_latency_included"},
    "set_load": {"-min", "-max", "-rise", "-fall", "-subtract_pin_load", "-pin_load", "-wire_load"},
    "set_driving_cell": {"-rise", "-fall", "-min", "-max", "-dont_scale", "-no_design_rule",
                         "-clock_fall"},
    "set_input_transition": {"-rise", "-fall", "-min", "-max", "-clock_fall"},
    "set_clock_uncertainty": {"-rise", "-fall", "-setup", "-hold"},
    "set_clock_latency": {"-source", "-rise", "-fall", "-min", "-max", "-early", "-late"},
    "set_clock_transition": {"-rise", "-fall", "-min", "-max"},
    "set_propagated_clock": set(),
    "set_timing_derate": {"-early", "-late", "-clock", "-data", "-net_delay", "-cell_delay",
                          "-cell_check", "-rise", "-fall", "-static", "-dynamic"},
    "set_max_transition": {"-clock_path", "-data_path", "-rise", "-fall"},
    "set_max_capacitance": set(), "set_max_fanout": set(), "set_max_area": set(),
    "set_min_capacitance": set(), "set_fanout_load": set(), "set_port_fanout_number": set(),
    "set_false_path": {"-setup", "-hold", "-rise", "-fall", "-reset_path"},
    "set_multicycle_path": {"-setup", "-hold", "-rise", "-fall", "-start", "-end"},
    "set_max_delay": {"-rise", "-fall", "-ignore_clock_latency", "-reset_path"},
    "set_clock_groups": {"-logically_exclusive", "-physically_exclusive", "-asynchronous",
                         "-allow_paths"},
    "set_case_analysis": set(), "set_disable_timing": set(), "set_resistance": {"-min", "-max"},
    "set_wire_load_model": {"-min", "-max"}, "set_wire_load_mode": set(),
    "set_operating_conditions": set(), "set_units": set(), "current_design": set(),
    "set_ideal_network": {"-no_propagate"}, "group_path": {"-default"},
    "set_clock_gating_check": {"-rise", "-fall", "-high", "-low", "-setup", "-hold"},
}
FLAGS["set_output_delay"] = FLAGS["set_input_delay"]
FLAGS["set_min_delay"] = FLAGS["set_max_delay"]


def norm_text(t):
    """Cell and library names without their library prefix."""
    for p in PREFIX.values():
        t = t.replace(p, "<lib>__")
    return " ".join(t.split())


def parse_sdc(path):
    """[(line, name, key, [(label, number)], words)] of an SDC file: key is the
    command with its numbers replaced by '#', the numbers apart in order."""
    out, tvars = [], {}
    for line, words in tcl_commands(read(path), path):
        ws = [subst(w, tvars, path, line) for w in words]
        name = ws[0]
        if name == "set":
            if len(ws) != 3:
                raise CheckError(f"{path}:{line}: cannot parse 'set' with {len(ws) - 1} arguments")
            tvars[ws[1]] = ws[2]
            continue
        if name not in FLAGS:
            raise CheckError(f"{path}:{line}: unknown SDC command '{name}'")
        opts, pos, nums, k = [], [], [], 1
        while k < len(ws):
            w = ws[k]
            if w.startswith("-") and number(w) is None:
                if w in FLAGS[name]:
                    opts.append((w, None))
                else:
                    if k + 1 >= len(ws):
                        raise CheckError(f"{path}:{line}: {name} {w} needs a value")
                    opts.append((w, ws[k + 1]))
                    k += 1
            else:
                pos.append(("", w))
            k += 1
        key = []
        for label, v in opts + pos:
            parts = v.split() if v is not None else []
            vals = [number(p) for p in parts]
            if parts and None not in vals:
                nums += [(label or "value", x) for x in vals]
                key.append((label, "#" * len(vals)))
            else:
                key.append((label, None if v is None else norm_text(v)))
        head = sorted(key[:len(opts)], key=str)
        out.append((line, name, (name, tuple(head), tuple(key[len(opts):])), nums, ws))
    return out


def render(key):
    """A command for messages: name, options and objects, numbers as #."""
    return " ".join([key[0]] + [" ".join(x for x in kv if x) for kv in key[1] + key[2]])


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-12, abs_tol=1e-15)   # float representation only


def compare_sdc(cmds, files):
    """(ok, item, detail) lines of the two SDC files."""
    res = []
    for lib in ("cl7", "hd"):
        names = {c[1] for c in cmds[lib]}
        miss = [n for n in REQUIRED if n not in names]
        res.append((not miss, f"sdc {lib} {os.path.basename(files[lib])}",
                    f"{len(cmds[lib])} commands" + (f"; missing {', '.join(miss)}" if miss else "")))
    clocks = {lib: [c for c in cmds[lib] if c[1] == "create_clock"] for lib in cmds}
    per = {lib: [v for lab, v in c[0][3] if lab == "-period"] if len(c) == 1 else []
           for lib, c in clocks.items()}
    ok = all(len(per[lib]) == 1 and same(per[lib][0], MISSION[lib]) for lib in MISSION)
    got = ", ".join(f"{lib} {per[lib][0]:g} ns" if len(per[lib]) == 1
                    else f"{lib} {len(clocks[lib])} create_clock" for lib in MISSION)
    res.append((ok, "mission clock", f"{got} (want one clock each: cl7 {MISSION['cl7']:g} ns,"
                f" hd {MISSION['hd']:g} ns = DETFF clock / 2)"))
    # pair the commands by key, in file order
    groups = {}
    for lib in ("cl7", "hd"):
        for c in cmds[lib]:
            groups.setdefault(c[2], {"cl7": [], "hd": []})[lib].append(c)
    for key, g in groups.items():
        for a, b in zip(g["cl7"], g["hd"]):
            for (lab, x), (_, y) in zip(a[3], b[3]):
                ok, rule = ((same(y * 2, x), "hd x 2 = cl7") if (key[0], lab) in SCALED
                            else (same(x, y), "equal"))
                res.append((ok, f"sdc {render(key)} {lab}",
                            f"cl7 {x:g}, hd {y:g} ({'' if ok else 'must be: '}{rule})"))
        for lib, other in (("cl7", "hd"), ("hd", "cl7")):
            for c in g[lib][len(g[other]):]:
                res.append((False, f"sdc {render(key)}",
                            f"only in {lib} ({os.path.basename(files[lib])}:{c[0]}: {' '.join(c[4])})"))
    return res


# ---------------------------------------------------------------- make
ASSIGN = re.compile(r"(?:export\s+)?([A-Za-z_]\w*)\s*(\?=|:=|\+=|=)\s*(.*)$")
COND = re.compile(r"(else\s+)?(ifeq|ifneq)\s*\((.*),(.*)\)$")


def expand(text, env):
    for _ in range(10):
        new = re.sub(r"\$\((\w+)\)", lambda m: env.get(m.group(1), ""), text)   # unset: empty
        if new == text:
            break
        text = new
    return text


def apply_make(path, env, fixed):
    """Apply one makefile's assignments to env {var: text} as make does
    (`?=` if unset, `+=` appends); fixed: command-line variables."""
    lines, start = [], None
    for n, raw in enumerate(read(path).split("\n"), 1):   # join `\` continuations
        if start is None:
            start, buf = n, ""
        buf += raw[:-1] + " " if raw.endswith("\\") else raw
        if not raw.endswith("\\"):
            lines.append((start, buf))
            start = None
    stack = []                                  # [taking, taken] per ifeq
    for n, raw in lines:
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        m = COND.fullmatch(line)
        if m:
            a, b = (expand(x.strip(), {**env, **fixed}) for x in m.group(3, 4))
            t = (a == b) == (m.group(2) == "ifeq")
            if m.group(1):
                if not stack:
                    raise CheckError(f"{path}:{n}: else without ifeq")
                stack[-1] = [t and not stack[-1][1], stack[-1][1] or t]
            else:
                stack.append([t, t])
            continue
        if line in ("else", "endif"):
            if not stack:
                raise CheckError(f"{path}:{n}: {line} without ifeq")
            if line == "else":
                stack[-1] = [not stack[-1][1], True]
            else:
                stack.pop()
            continue
        if not all(s[0] for s in stack):
            continue
        if line.startswith("$(error"):
            raise CheckError(f"{path}:{n}: {expand(line, {**env, **fixed})}")
        m = ASSIGN.fullmatch(line)
        if not m:
            raise CheckError(f"{path}:{n}: cannot parse '{line[:60]}'")
        name, op, val = m.group(1), m.group(2), " ".join(m.group(3).split())
        if name in fixed or (op == "?=" and name in env):
            continue
        env[name] = f"{env[name]} {val}".strip() if op == "+=" and name in env else val
    if stack:
        raise CheckError(f"{path}: ifeq without endif")
    return env


def flow_vars(lib, config, pdir):
    """Effective settings of one flow and the values to expand paths with."""
    fixed = {"MAC_LIB": lib, "PLATFORM_DIR": pdir}
    env = apply_make(config, {}, fixed)
    apply_make(os.path.join(pdir, "config.mk"), env, fixed)
    env.update(fixed)
    mac = os.path.dirname(os.path.abspath(config))
    paths = {**env, "MAC_DIR": mac, "REPO": os.path.dirname(os.path.dirname(mac)),
             "FLOW_HOME": FLOW_HOME, **fixed}
    return env, paths


PER_RUN = {"MAC_LIB": "the library switch", "FLOW_VARIANT": "the run's name",
           "PLATFORM_DIR": "the platform's directory"}


def sweep_args(path):
    """{NAME: per-library} of the NAME=value make arguments in sweep.py's
    run_flow: per-library if the string uses `lib` or sits under an `if`
    on it."""
    try:
        tree = ast.parse(read(path), path)
    except SyntaxError as e:
        raise CheckError(f"{path}:{e.lineno}: cannot parse ({e.msg})")
    fn = next((n for n in ast.walk(tree) if isinstance(n, ast.FunctionDef)
               and n.name == "run_flow"), None)
    if fn is None:
        raise CheckError(f"{path}: no run_flow")
    uses_lib = lambda node: any(isinstance(x, ast.Name) and x.id == "lib" for x in ast.walk(node))
    out = {}

    def visit(node, cond):
        if isinstance(node, (ast.If, ast.IfExp)):
            cond = cond or uses_lib(node.test)
        text = (node.value if isinstance(node, ast.Constant) and isinstance(node.value, str) else
                node.values[0].value if isinstance(node, ast.JoinedStr) and node.values
                and isinstance(node.values[0], ast.Constant) else None)
        m = text and re.match(r"([A-Z_][A-Z0-9_]*)=", text)
        if m:
            out[m.group(1)] = out.get(m.group(1), False) or cond or uses_lib(node)
            return
        for x in ast.iter_child_nodes(node):
            visit(x, cond)
    visit(fn, False)
    if not out:
        raise CheckError(f"{path}: run_flow passes no NAME=value make argument")
    return out


# ---------------------------------------------------------------- Liberty
LIB_KEYS = re.compile(r"(time|voltage|current|capacitive_load|pulling_resistance)_unit|nom_\w+"
                      r"|\w+_threshold_pct_\w+|slew_derate_from_library|default_(max|min)_\w+"
                      r"|default_fanout_load|default_\w+_pin_cap|k_\w+|default_wire_load\w*"
                      r"|delay_model")


def by_file(fn):
    """fn(path) cached by the file it reads (the hd Liberty is 13 MB, its LEF 2 MB)."""
    cached = functools.lru_cache(maxsize=8)(lambda real, mtime, size: fn(real))

    def wrap(path):
        try:
            st = os.stat(path)
        except OSError:
            raise CheckError(f"{path}: missing")
        return cached(os.path.realpath(path), st.st_mtime_ns, st.st_size)
    return wrap


@by_file
def lef_macros(path):
    return set(re.findall(r"^MACRO\s+(\S+)", read(path), re.M))


@by_file
def liberty(path):
    """(library-level attributes {name: value}, cell names, cell_footprint count)."""
    text = read(path)
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    head = re.sub(r"/\*.*?\*/", "", text[:m.start() if m else len(text)], flags=re.S)
    if not re.search(r"^\s*library\s*\(", head, re.M):
        raise CheckError(f"{path}: no Liberty library group")
    attrs, depth = {}, 0
    for ln in head.split("\n"):
        if depth == 1:
            a = re.match(r"\s*(\w+)\s*:\s*(.*?)\s*;", ln) or re.match(r"\s*(\w+)\s*\((.*)\)\s*;", ln)
            if a and LIB_KEYS.fullmatch(a.group(1)):
                vals = [p.strip().strip('"') for p in a.group(2).split(",")]
                attrs[a.group(1)] = tuple(number(v) if number(v) is not None else v for v in vals)
        depth += ln.count("{") - ln.count("}")
    cells = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M))
    return attrs, cells, text.count("cell_footprint")


# ---------------------------------------------------------------- reasons
def cells_check(var):
    """Every cell var names is one of the flow's own library (Liberty, LEF)."""
    def chk(f):
        bad = [(lib, t) for lib in ("cl7", "hd") for t in f[lib]["vars"].get(var, "").split()
               if "__" in t and not fnmatch.filter(f[lib]["cells"], t)]
        return [(not bad, "cells of each flow's own library" + (f"; not so: {bad}" if bad else ""))]
    return chk


def smallest_buffer(f):
    got, ok = [], True
    for lib in ("cl7", "hd"):
        cell = f[lib]["vars"].get("ABC_DRIVER_CELL", "")
        bufs = sorted((int(m.group(1)), c) for c in f[lib]["cells"]
                      if (m := re.fullmatch(re.escape(PREFIX[lib]) + r"buf_(\d+)", c)))
        ok = ok and bool(bufs) and cell == bufs[0][1]
        got.append(f"{lib} {cell}")
    return [(ok, f"synthesis (ABC) driver: each library's smallest buffer ({', '.join(got)})")]


def corner(f):
    c = {lib: sorted(re.sub(r"^.*?__|\.lib$", "", os.path.basename(p)) for p in f[lib]["libs"])
         for lib in f}
    return [(c["cl7"] == c["hd"] and len(c["cl7"]) == 1,
             f"each library's Liberty at one corner: cl7 {c['cl7']}, hd {c['hd']}")]


def unset(*names):
    def chk(f):
        got = [(lib, n, f[lib]["vars"][n]) for lib in f for n in names
               if f[lib]["vars"].get(n, "0") not in ("", "0")]
        return [(not got, f"used only with {'/'.join(names)}, unset in both" +
                 (f"; set: {got}" if got else ""))]
    return chk


def no_footprint(f):
    n = f["cl7"]["footprints"]
    return [(n == 0, "the kit's sky130hd setting for its Liberty's cell_footprint groups (the"
             " drives of one cell: nand2_1/2/4 'sky130_fd_sc_hd__nand2'); the sky130_cl7 Liberty"
             f" declares none ({n}), so there is nothing to match on; hd sizing keeps a cell's"
             " footprint (no buf <-> clkbuf), cl7 sizing may swap equivalent cells (fa_1 <-> fatg_1)")]


def setrc_any(f):
    v = f["cl7"]["vars"].get("SET_RC_TCL", "")
    return [(v in ("", "$(PLATFORM_DIR)/setRC.tcl"),
             "ORFS sources $(PLATFORM_DIR)/setRC.tcl whatever it is set to (compared below)")]


def text_only(reason):
    return lambda f: [(True, reason)]


GEOM = "each library's row, site, rail and tap geometry (no timing command: checked below)"
DIFFER = {
    "MAC_LIB": text_only("the flow's library switch"),
    "PLATFORM": text_only("the platform's name"),
    "PLATFORM_DIR": text_only("the platform's directory"),
    "TECH_LEF": text_only("each library's technology LEF (sites; the sky130A metal stack)"),
    "SC_LEF": text_only("each library's cell LEF"),
    "GDS_FILES": text_only("each library's cell GDS"),
    "LIB_FILES": corner,
    "TT_LIB_FILES": unset("CORNERS"), "SS_LIB_FILES": unset("CORNERS"),
    "FF_LIB_FILES": unset("CORNERS"),
    "CORNER": text_only("read by no ORFS script (ASAP7/GF180 platform configs pick Liberty by it);"
                        " LIB_FILES names the corner (checked)"),
    "DONT_USE_CELLS": cells_check("DONT_USE_CELLS"), "FILL_CELLS": cells_check("FILL_CELLS"),
    "TIEHI_CELL_AND_PORT": cells_check("TIEHI_CELL_AND_PORT"),
    "TIELO_CELL_AND_PORT": cells_check("TIELO_CELL_AND_PORT"),
    "MIN_BUF_CELL_AND_PORTS": cells_check("MIN_BUF_CELL_AND_PORTS"),
    "TAP_CELL_NAME": cells_check("TAP_CELL_NAME"), "ENDCAP_CELL_NAME": cells_check("ENDCAP_CELL_NAME"),
    "REMOVE_CELLS_FOR_LEC": cells_check("REMOVE_CELLS_FOR_LEC"),
    "ABC_DRIVER_CELL": smallest_buffer,
    "LATCH_MAP_FILE": text_only("each library's Yosys latch map"),
    "CLKGATE_MAP_FILE": text_only("each library's Yosys clock-gate map"),
    "MATCH_CELL_FOOTPRINT": no_footprint,
    "PLACE_SITE": text_only(GEOM), "MAKE_TRACKS": text_only(GEOM), "PDN_TCL": text_only(GEOM),
    "TAPCELL_TCL": text_only(GEOM),
    "PRE_FLOORPLAN_TCL": text_only("sky130_cl7's DONT_USE from the floorplan stage on"
                                   " (no timing command: checked below)"),
    "PRE_IO_PLACEMENT_TCL": text_only("sky130_cl7's IO pin length for met3 min area"
                                      " (no timing command: checked below)"),
    "SET_RC_TCL": setrc_any,
    "KLAYOUT_LAYER_FILE": text_only("KLayout display layers"),
    "KLAYOUT_DRC_FILE": text_only("KLayout DRC deck (after timing)"),
    "KLAYOUT_LVS_FILE": text_only("KLayout LVS deck (after timing)"),
    "CDL_FILE": text_only("LVS netlist (after timing)"),
    "TEMPLATE_PGA_CFG": text_only("power-grid analysis template (no timing)"),
    "FILL_CONFIG": unset("USE_FILL"),
}
COMPARED_TCL = ("setRC.tcl", "fastroute.tcl")
TIMING_CMD = re.compile(
    r"\b(set_timing_derate|set_max_\w+|set_min_(capacitance|delay)|set_load|set_driving_cell"
    r"|set_input_\w+|set_output_delay|set_clock_\w+|set_propagated_clock|set_wire_load_\w+"
    r"|set_layer_rc|set_wire_rc|set_false_path|set_multicycle_path|set_case_analysis"
    r"|set_operating_conditions|create_(generated_)?clock|read_sdc|set_disable_timing"
    r"|set_resistance|set_fanout_load|source)\b")


def tcl_norm(path):
    return [[norm_text(w[1] if isinstance(w, tuple) else w) for w in ws]
            for _, ws in tcl_commands(read(path), path)]


# ---------------------------------------------------------------- the check
def load(config=CONFIG, platforms=None, views=VIEWS, sweep=SWEEP):
    """{lib: {vars, paths, sdc, cmds, libs, attrs, cells, footprints, pdir}}."""
    platforms = {**PLATFORM, **(platforms or {})}
    f = {}
    for lib in ("cl7", "hd"):
        pdir = os.path.abspath(platforms[lib])
        if not os.path.isdir(pdir):
            raise CheckError(f"{pdir}: missing platform directory")
        env, paths = flow_vars(lib, config, pdir)
        res = lambda v: expand(v, paths)
        sdc = res(env.get("SDC_FILE", ""))
        if not sdc or "$(" in sdc:
            raise CheckError(f"{config}: no SDC_FILE for MAC_LIB={lib}")
        # sky130_cl7's Liberty and cell LEF: the views/ files flow/platform.py copies
        src = lambda p: (os.path.join(views, os.path.basename(p)) if lib == "cl7" and
                         os.path.dirname(p) in (os.path.join(pdir, "lib"), os.path.join(pdir, "lef"))
                         else p)
        libs = [src(p) for p in res(env.get("LIB_FILES", "")).split()]
        lefs = [src(p) for p in res(env.get("SC_LEF", "")).split()]
        if not libs or not lefs:
            raise CheckError(f"{pdir}/config.mk: no LIB_FILES or SC_LEF")
        parsed = [liberty(p) for p in libs]
        macros = set().union(*(lef_macros(p) for p in lefs))
        f[lib] = {"vars": env, "paths": paths, "pdir": pdir, "sdc": sdc, "cmds": parse_sdc(sdc),
                  "libs": libs, "attrs": [a for a, _, _ in parsed],
                  "cells": set().union(macros, *(c for _, c, _ in parsed)),
                  "footprints": sum(n for _, _, n in parsed)}
    f["cl7"]["sweep"] = f["hd"]["sweep"] = sweep_args(sweep)
    return f


def check(f):
    """[(ok, item, detail)] of every comparison."""
    res = compare_sdc({lib: f[lib]["cmds"] for lib in f}, {lib: f[lib]["sdc"] for lib in f})
    # make settings
    for var in sorted(set(f["cl7"]["vars"]) | set(f["hd"]["vars"])):
        a, b = (f[lib]["vars"].get(var) for lib in ("cl7", "hd"))
        if var in DIFFER:
            for ok, why in DIFFER[var](f):
                res.append((ok, f"make {var}", ("equal; " if a == b else "differs: ") + why))
        else:
            res.append((a == b, f"make {var}", f"equal: {a or '(empty)'}" if a == b else
                        f"cl7 {a if a is not None else '(unset)'}, hd "
                        f"{b if b is not None else '(unset)'} (must be equal)"))
    for var, per_lib in sorted(f["cl7"]["sweep"].items()):
        res.append((not per_lib or var in PER_RUN, f"sweep {var}",
                    (f"per library: {PER_RUN[var]}" if var in PER_RUN else
                     "set per library in run_flow (must be the same for both)") if per_lib
                    else "the same for both flows"))
    # platform Tcl: RC and routing layers compared, the rest free of timing commands
    for name in COMPARED_TCL:
        a, b = (tcl_norm(os.path.join(f[lib]["pdir"], name)) for lib in ("cl7", "hd"))
        diff = [" ".join(x) for x in a if x not in b] + [" ".join(x) for x in b if x not in a]
        res.append((a == b, f"tcl {name}", f"{len(a)} commands equal" if a == b
                    else f"differs: {diff[:3]}"))
    for lib in ("cl7", "hd"):
        tcl = set(glob.glob(os.path.join(f[lib]["pdir"], "*.tcl")))
        tcl |= {p for v in f[lib]["vars"].values() for p in expand(v, f[lib]["paths"]).split()
                if p.endswith(".tcl") and os.path.isfile(p)}
        for p in sorted(tcl):
            if os.path.basename(p) in COMPARED_TCL and os.path.dirname(p) == f[lib]["pdir"]:
                continue
            body = "\n".join(" ".join(w[1] if isinstance(w, tuple) else w for w in ws)
                             for _, ws in tcl_commands(read(p), p))
            hit = sorted({m.group(1) for m in TIMING_CMD.finditer(body)})
            res.append((not hit, f"tcl {lib} {os.path.relpath(p, f[lib]['pdir'])}",
                        f"timing/RC commands {hit}" if hit else "no timing, RC, limit or derate command"))
    # Liberty library-level attributes
    la, lb = f["cl7"]["attrs"], f["hd"]["attrs"]
    if len(la) != len(lb):
        res.append((False, "liberty", f"cl7 {len(la)} files, hd {len(lb)}"))
    for a, b in zip(la, lb):
        for k in sorted(set(a) | set(b)):
            x, y = a.get(k), b.get(k)
            if k in ("default_wire_load", "default_wire_load_mode") and x is None:
                wl = any(c[1].startswith("set_wire_load") for lib in f for c in f[lib]["cmds"])
                res.append((not wl, f"liberty {k}", f"hd only {y}: unused, OpenSTA applies a wire"
                            " load model only on set_wire_load_model, which neither SDC has"))
                continue
            ok = x is not None and y is not None and len(x) == len(y) and all(
                same(p, q) if isinstance(p, float) and isinstance(q, float) else p == q
                for p, q in zip(x, y))
            show = lambda v: "(unset)" if v is None else ",".join(
                f"{p:g}" if isinstance(p, float) else str(p) for p in v)
            res.append((ok, f"liberty {k}", f"cl7 {show(x)}, hd {show(y)}" + ("" if ok else
                        " (must be equal)")))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m flow.mac.sdc_check", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--config", default=CONFIG)
    ap.add_argument("--cl7-platform", default=PLATFORM["cl7"])
    ap.add_argument("--cl7-views", default=VIEWS, help="the Liberty the platform copies")
    ap.add_argument("--hd-platform", default=PLATFORM["hd"])
    ap.add_argument("--sweep", default=SWEEP)
    args = ap.parse_args(argv)
    try:
        res = check(load(args.config, {"cl7": args.cl7_platform, "hd": args.hd_platform},
                         args.cl7_views, args.sweep))
    except CheckError as e:
        print(f"[sdc-check] error: {e}", file=sys.stderr)
        return 2
    for ok, item, detail in res:
        print(f"[sdc-check] {item}: {'PASS' if ok else 'FAIL'} {detail}")
    bad = sum(not ok for ok, _, _ in res)
    print(f"[sdc-check] {'PASS' if not bad else 'FAIL'}: {len(res) - bad} of {len(res)} items agree")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
