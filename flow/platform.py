"""Assemble the OpenROAD-flow-scripts platform build/platform/sky130_cl7/.

Our files (platform/sky130_cl7/), our views (LEF, technology LEF with our
SITE as lef/sky130_cl7_tech.tlef, merged GDS, Liberty: the committed
views/*.lib, else the built build/views/*.lib) and, derived at build time
and never committed, the KLayout layer files of the flow's sky130hd platform renamed for ours
with our LEF/DEF layer map (platform/sky130_cl7/sky130_cl7.map) set, and its
OpenRCX rule file (sky130 metal stack, the same for our cells).
Usage: python3 -m flow.platform OUT_DIR"""
import glob
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


def need(path):
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: missing (run `make all` first)")
    return path


def put(dst, src=None, text=None):
    """Write `dst` (a copy of `src`, or `text`) only when its content
    changes, through a temporary file and a rename: a flow reading the
    platform meanwhile (the block and the MAC run side by side) never sees
    a file missing or half written."""
    if os.path.isdir(dst):
        dst = os.path.join(dst, os.path.basename(src))
    data = open(src, "rb").read() if text is None else text.encode()
    if os.path.isfile(dst) and open(dst, "rb").read() == data:
        return
    with open(dst + ".tmp", "wb") as f:
        f.write(data)
    if src:
        shutil.copymode(src, dst + ".tmp")
    os.replace(dst + ".tmp", dst)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m flow.platform OUT_DIR", file=sys.stderr)
        return 2
    out = argv[0]
    try:
        hd = need(os.path.join(FLOW_HOME, "platforms", "sky130hd"))
        for sub in ("lef", "lib", "gds"):
            os.makedirs(os.path.join(out, sub), exist_ok=True)
        for f in glob.glob(os.path.join(ROOT, "platform", "sky130_cl7", "*")):
            put(out, f)
        put(os.path.join(out, "lef", "sky130_cl7_tech.tlef"),
            need(os.path.join(ROOT, "build/views/sky130_cl7_full.tlef")))
        put(os.path.join(out, "lef"), need(os.path.join(ROOT, "build/views/sky130_cl7.lef")))
        # committed Liberty (views/) if there is one, else the built one
        libs = (glob.glob(os.path.join(ROOT, "views", "sky130_cl7__*.lib"))
                or glob.glob(os.path.join(ROOT, "build", "views", "sky130_cl7__*.lib")))
        if not libs:
            raise FileNotFoundError(f"{ROOT}/views/sky130_cl7__*.lib, build/views/sky130_cl7__*.lib:"
                                    " no Liberty file")
        keep = {os.path.basename(x) for x in libs}
        for old in glob.glob(os.path.join(out, "lib", "*.lib")):
            if os.path.basename(old) not in keep:
                os.remove(old)
        for lib in libs:
            put(os.path.join(out, "lib"), lib)
        put(os.path.join(out, "gds"), need(os.path.join(ROOT, "build/gds/sky130_cl7.gds")))
        lyt = open(need(os.path.join(hd, "sky130hd.lyt"))).read()
        lyt = lyt.replace("sky130hd.lyp", "sky130_cl7.lyp")
        lyt = re.sub(r"<base-path>.*?</base-path>", f"<base-path>{os.path.abspath(out)}</base-path>", lyt)
        # our LEF/DEF layer map (IO pins also on drawing; see sky130_cl7.map)
        lyt, n = re.subn(r"<map-file\s*/>|<map-file>.*?</map-file>",
                         f"<map-file>{os.path.abspath(out)}/sky130_cl7.map</map-file>", lyt)
        if n != 1:
            raise FileNotFoundError(f"{hd}/sky130hd.lyt: no <map-file> element to set")
        put(os.path.join(out, "sky130_cl7.lyt"), text=lyt)
        put(os.path.join(out, "sky130_cl7.lyp"), need(os.path.join(hd, "sky130hd.lyp")))
        # OpenRCX rules of the kit's metal stack (the same back end as hd)
        put(os.path.join(out, "rcx_patterns.rules"), need(os.path.join(hd, "rcx_patterns.rules")))
    except (FileNotFoundError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"[platform] {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
