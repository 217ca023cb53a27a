"""The MAC flows' constraints against the mission (flow.mac.sdc_check; case
/work/shared/cases/c-r2-sdc): sky130_cl7 DETFF at 10 ns beside
sky130_fd_sc_hd dfxtp_1 at the doubled clock (5 ns), the same I/O delays,
load, derates, limits and RC settings.

The committed SDC files, flow/mac/config.mk and the platforms pass; damaged
copies in tmp_path each fail on the item damaged: hd at the DETFF clock
(-period 10.0), cl7 at 5.0, an input delay, output delay or output load
changed in one file, a command in one file only, an RC value, a slack
margin, a routing layer or a hook's derate in one flow, a Liberty default
limit; a missing or unparsable SDC gives one line naming the file.
No build needed (the cl7 Liberty and LEF are the committed views/).
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

from flow.mac import sdc_check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAC = os.path.join(ROOT, "flow", "mac")


def copies(tmp_path):
    """flow/mac (config, SDC, sweep.py), platform/sky130_cl7, views/ Liberty and LEF and
    the sky130hd platform's config and Tcl (lib/, lef/ linked) in tmp_path."""
    d = {"config": tmp_path / "mac" / "config.mk", "cl7": tmp_path / "cl7",
         "hd": tmp_path / "hd", "views": tmp_path / "views"}
    (tmp_path / "mac").mkdir()
    for f in ("config.mk", "constraint_cl7.sdc", "constraint_hd.sdc", "sweep.py"):
        shutil.copy(os.path.join(MAC, f), tmp_path / "mac")
    shutil.copytree(sdc_check.PLATFORM["cl7"], d["cl7"])
    d["views"].mkdir()
    for f in ("sky130_cl7__tt_025C_1v80.lib", "sky130_cl7.lef"):
        shutil.copy(os.path.join(sdc_check.VIEWS, f), d["views"])
    d["hd"].mkdir()
    for f in os.listdir(sdc_check.PLATFORM["hd"]):
        src = os.path.join(sdc_check.PLATFORM["hd"], f)
        if f in ("lib", "lef"):
            os.symlink(src, d["hd"] / f)
        elif f == "config.mk" or f.endswith(".tcl"):
            shutil.copy(src, d["hd"])
    return d


def results(d):
    f = sdc_check.load(str(d["config"]), {"cl7": str(d["cl7"]), "hd": str(d["hd"])}, str(d["views"]),
                       str(d["config"].parent / "sweep.py"))
    return sdc_check.check(f)


def failures(d):
    return [f"{item}: {detail}" for ok, item, detail in results(d) if not ok]


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= 1, (path, old)
    path.write_text(text.replace(old, new, count))


def cli(*args):
    p = subprocess.run([sys.executable, "-m", "flow.mac.sdc_check", *args], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout, p.stderr


def test_committed_pass():
    rc, out, err = cli()
    assert rc == 0, out + err
    assert re.search(r"^\[sdc-check\] mission clock: PASS cl7 10 ns, hd 5 ns", out, re.M), out
    assert re.search(r"create_clock .*-period: PASS cl7 10, hd 5 \(hd x 2 = cl7\)", out), out
    for cmd in ("set_input_delay", "set_output_delay", "set_load"):
        assert re.search(rf"sdc {cmd} .*: PASS cl7 (\S+), hd \1 \(equal\)", out), (cmd, out)
    assert "tcl setRC.tcl: PASS" in out and "liberty default_max_transition: PASS" in out
    assert out.strip().splitlines()[-1].startswith("[sdc-check] PASS")


def test_copies_pass(tmp_path):
    assert failures(copies(tmp_path)) == []


SDC_DAMAGE = {
    # the case: hd at the DETFF clock (half the data rate)
    "hd_period_10": ("hd", "-period 5.0", "-period 10.0", ["mission clock", "-period"]),
    "cl7_period_5": ("cl7", "-period 10.0", "-period 5.0", ["mission clock", "-period"]),
    "hd_input_delay": ("hd", "set_input_delay 1.0", "set_input_delay 1.5",
                       ["sdc set_input_delay -clock clk # [delete_from_list [all_inputs] "
                        "[get_ports clk]] value: cl7 1, hd 1.5 (must be: equal)"]),
    "cl7_output_delay": ("cl7", "set_output_delay 1.0", "set_output_delay 0.5",
                         ["set_output_delay -clock clk # [all_outputs] value: cl7 0.5, hd 1"]),
    "cl7_load": ("cl7", "set_load 0.005", "set_load 0.01",
                 ["set_load # [all_outputs] value: cl7 0.01, hd 0.005"]),
    "hd_load_objects": ("hd", "set_load 0.005 [all_outputs]", "set_load 0.005 [get_ports acc*]",
                        ["set_load # [all_outputs]: only in cl7", "[get_ports acc*]: only in hd"]),
    "hd_clock_port": ("hd", "[get_ports clk]]\n", "[get_ports rst]]\n", ["only in cl7", "only in hd"]),
    "hd_uncertainty": ("hd", "set_load", "set_clock_uncertainty 0.1 [get_clocks clk]\nset_load",
                       ["set_clock_uncertainty # [get_clocks clk]: only in hd"]),
    "cl7_derate": ("cl7", "set_load", "set_timing_derate -late 1.05\nset_load",
                   ["set_timing_derate -late #: only in cl7"]),
    "cl7_max_transition": ("cl7", "set_load", "set_max_transition 0.75 [current_design]\nset_load",
                           ["set_max_transition # [current_design]: only in cl7"]),
    "hd_driving_cell": ("hd", "set_load", "set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1"
                        " [all_inputs]\nset_load", ["set_driving_cell -lib_cell <lib>__buf_1"]),
    "hd_waveform": ("hd", "-period 5.0", "-period 5.0 -waveform {0 3.0}", ["only in hd"]),
    "hd_input_fall": ("hd", "-clock clk [delete", "-clock clk -clock_fall [delete",
                      ["only in hd", "only in cl7"]),
}


@pytest.mark.parametrize("name", sorted(SDC_DAMAGE))
def test_sdc_damage_fails(tmp_path, name):
    lib, old, new, want = SDC_DAMAGE[name]
    d = copies(tmp_path)
    edit(d["config"].parent / f"constraint_{lib}.sdc", old, new)
    bad = failures(d)
    assert bad, name
    for w in want:
        assert any(w in b for b in bad), (name, w, bad)


def test_hd_period_10_cli(tmp_path):
    """The case's damaged input through the command line: exit 1, FAIL lines."""
    d = copies(tmp_path)
    edit(d["config"].parent / "constraint_hd.sdc", "-period 5.0", "-period 10.0")
    rc, out, err = cli("--config", str(d["config"]), "--cl7-platform", str(d["cl7"]),
                       "--hd-platform", str(d["hd"]), "--cl7-views", str(d["views"]))
    assert rc == 1, out + err
    assert "mission clock: FAIL cl7 10 ns, hd 10 ns" in out, out
    assert re.search(r"-period: FAIL cl7 10, hd 10 \(must be: hd x 2 = cl7\)", out), out


def test_sdc_variables_and_expr(tmp_path):
    """Set variables and expr are evaluated: the same values written as
    fractions of each period pass; delays scaled with the period fail (the
    rule is equal absolute delays)."""
    d = copies(tmp_path)
    for lib, per in (("cl7", "10.0"), ("hd", "5.0")):
        p = d["config"].parent / f"constraint_{lib}.sdc"
        edit(p, f"-period {per}", "-period $p")
        edit(p, "set_input_delay 1.0", "set_input_delay [expr {$p / %s}]" % per)
        p.write_text(f"set p {per}\n" + p.read_text())
    assert failures(d) == []
    edit(d["config"].parent / "constraint_hd.sdc", "[expr {$p / 5.0}]", "[expr {$p * 0.1}]")
    assert any("set_input_delay" in b and "cl7 1, hd 0.5" in b for b in failures(d))


FLOW_DAMAGE = {
    # RC of one layer on one platform
    "cl7_setrc": ("cl7/setRC.tcl", "-layer met1 -capacitance 1.72375E-04",
                  "-layer met1 -capacitance 2.0E-04", ["tcl setRC.tcl: differs"]),
    "hd_wire_rc_layer": ("hd/setRC.tcl", "set_wire_rc -signal -layer met1",
                         "set_wire_rc -signal -layer met2", ["tcl setRC.tcl: differs"]),
    "cl7_routing_adjustment": ("cl7/fastroute.tcl", "0.2", "0.3", ["tcl fastroute.tcl: differs"]),
    # a slack margin, a routing layer, a corner set in one flow only
    "cl7_setup_margin": ("cl7/config.mk", "# Place\n", "export SETUP_SLACK_MARGIN = 0.1\n# Place\n",
                         ["make SETUP_SLACK_MARGIN: cl7 0.1, hd (unset) (must be equal)"]),
    "hd_layer_branch": ("mac/config.mk", "export ADDER_MAP_FILE :=\n",
                        "export ADDER_MAP_FILE :=\nexport MIN_ROUTING_LAYER = met2\n",
                        ["make MIN_ROUTING_LAYER: cl7 met1, hd met2"]),
    "hd_corners": ("hd/config.mk", "export PROCESS = 130", "export PROCESS = 130\nexport CORNERS = tt ss",
                   ["make CORNERS", "used only with CORNERS"]),
    "cl7_fill": ("cl7/config.mk", "# Place\n", "export USE_FILL = 1\n# Place\n",
                 ["make USE_FILL", "used only with USE_FILL"]),
    # a derate in a platform hook, a default limit in the Liberty
    "hd_hook_derate": ("hd/tapcell.tcl", "tapcell", "set_timing_derate -late 1.1\ntapcell",
                       ["tcl hd tapcell.tcl: timing/RC commands ['set_timing_derate']"]),
    "cl7_hook_limit": ("cl7/dont_use.tcl", "if {", "set_max_fanout 8 [current_design]\nif {",
                       ["tcl cl7 dont_use.tcl: timing/RC commands ['set_max_fanout']"]),
    "cl7_lib_limit": ("views/sky130_cl7__tt_025C_1v80.lib", "default_max_transition : 1.5000",
                      "default_max_transition : 1.0000",
                      ["liberty default_max_transition: cl7 1, hd 1.5 (must be equal)"]),
    "cl7_lib_threshold": ("views/sky130_cl7__tt_025C_1v80.lib", "slew_lower_threshold_pct_rise : 20",
                          "slew_lower_threshold_pct_rise : 10",
                          ["liberty slew_lower_threshold_pct_rise: cl7 10, hd 20"]),
    # a cell of the other library; not the smallest buffer as the ABC driver
    "cl7_driver": ("cl7/config.mk", "ABC_DRIVER_CELL = sky130_cl7__buf_2",
                   "ABC_DRIVER_CELL = sky130_cl7__buf_4", ["make ABC_DRIVER_CELL"]),
    "cl7_tie_hd_cell": ("cl7/config.mk", "sky130_cl7__tiehi_1 HI", "sky130_fd_sc_hd__conb_1 HI",
                        ["make TIEHI_CELL_AND_PORT", "not so"]),
    # a make argument of the sweep for one library only
    "sweep_margin_hd": ("mac/sweep.py", "    if lib == \"cl7\":\n",
                        "    if lib == \"hd\":\n        cmd.append(\"SETUP_SLACK_MARGIN=0.2\")\n"
                        "    if lib == \"cl7\":\n",
                        ["sweep SETUP_SLACK_MARGIN: set per library in run_flow"]),
    "sweep_cores_by_lib": ("mac/sweep.py", "f\"NUM_CORES={cores}\"",
                           "f\"NUM_CORES={cores if lib == 'cl7' else 1}\"",
                           ["sweep NUM_CORES: set per library"]),
}


@pytest.mark.parametrize("name", sorted(FLOW_DAMAGE))
def test_flow_damage_fails(tmp_path, name):
    rel, old, new, want = FLOW_DAMAGE[name]
    d = copies(tmp_path)
    path = tmp_path / rel
    if path.is_symlink():
        pytest.fail(f"{rel} is linked, not copied")
    edit(path, old, new)
    bad = failures(d)
    assert bad, name
    for w in want:
        assert any(w in b for b in bad), (name, w, bad)


@pytest.mark.parametrize("name,damage,msg", [
    ("missing", None, "constraint_hd.sdc: missing"),
    ("bracket", ("[get_ports clk]]\n", "[get_ports clk]\n"), "constraint_hd.sdc:4: unbalanced ["),
    ("command", ("create_clock", "create_clok"), "constraint_hd.sdc:3: unknown SDC command 'create_clok'"),
    ("value", ("-clock clk [all_outputs]", "[all_outputs] -clock"),
     "constraint_hd.sdc:5: set_output_delay -clock needs a value"),
    ("variable", ("-period 5.0", "-period $period"), "constraint_hd.sdc:3: unknown variable"),
    ("brace", ("[get_ports clk]\n", "{[get_ports clk]\n"), "constraint_hd.sdc:3: unbalanced {"),
])
def test_bad_sdc_one_line(tmp_path, name, damage, msg):
    d = copies(tmp_path)
    p = d["config"].parent / "constraint_hd.sdc"
    if damage is None:
        p.unlink()
    else:
        edit(p, *damage)
    with pytest.raises(sdc_check.CheckError, match=re.escape(msg)):
        results(d)
    rc, out, err = cli("--config", str(d["config"]), "--cl7-platform", str(d["cl7"]),
                       "--hd-platform", str(d["hd"]), "--cl7-views", str(d["views"]))
    assert rc == 2 and out == "" and len(err.strip().splitlines()) == 1, (rc, out, err)
    assert err.startswith("[sdc-check] error: ") and str(p) in err and msg in err, err


def test_bad_config_one_line(tmp_path):
    d = copies(tmp_path)
    (d["hd"] / "config.mk").unlink()
    rc, out, err = cli("--config", str(d["config"]), "--hd-platform", str(d["hd"]))
    assert rc == 2 and len(err.strip().splitlines()) == 1 and f"{d['hd']}/config.mk: missing" in err, err
    d["config"].write_text("ifeq ($(MAC_LIB),cl7)\nexport SDC_FILE = x.sdc\n")
    rc, out, err = cli("--config", str(d["config"]))
    assert rc == 2 and "ifeq without endif" in err and str(d["config"]) in err, err
