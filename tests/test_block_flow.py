"""PRBS7 flow hook tests"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from leakmux import ROOT

CASES = Path(__file__).parent / "cases" / "block_flow"
BLOCK = ROOT / "block" / "prbs7"
FLOW_HOME = os.environ.get("FLOW_HOME", "")


def openroad(tmp_path, netlist, steps):
    """Load a case netlist with the platform's and the project's views, then run the given Tcl"""
    assert FLOW_HOME, "FLOW_HOME is not set, so the ihp-sg13g2 platform of OpenROAD-flow-scripts cannot be found"
    platform = Path(FLOW_HOME) / "platforms" / "ihp-sg13g2"
    lefs = [platform / "lef" / "sg13g2_tech.lef", platform / "lef" / "sg13g2_stdcell.lef",
            *sorted((ROOT / "lef").glob("lm_*.lef"))]
    libraries = [platform / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib", ROOT / "lib" / "leakmux_tt_1p20V_25C.lib"]
    script = tmp_path / "run.tcl"
    script.write_text("".join(f"read_lef {lef}\n" for lef in lefs)
                      + "".join(f"read_liberty {library}\n" for library in libraries)
                      + f"read_verilog {CASES / netlist}\nlink_design prbs7\n" + steps
                      + """
foreach instance [[ord::get_db_block] getInsts] {
    puts "instance [$instance getName] [[$instance getMaster] getName] [$instance isDoNotTouch]"
}
foreach net [[ord::get_db_block] getNets] {
    puts "net [$net getName] [$net isDoNotTouch]"
}
""")
    done = subprocess.run(["openroad", "-no_splash", "-threads", "1", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    held = {name: (master, state == "1")
            for name, master, state in re.findall(r"^instance (\S+) (\S+) ([01])$", done.stdout, re.M)}
    nets = {name: state == "1" for name, state in re.findall(r"^net (\S+) ([01])$", done.stdout, re.M)}
    return done, held, nets


def test_every_lm_instance_and_both_outputs_are_held(tmp_path):
    done, held, nets = openroad(tmp_path, "shared_outputs.v", f"source {BLOCK / 'dont_touch.tcl'}\n")
    assert done.returncode == 0
    assert held == {"tie": ("sg13g2_tielo", False), "pick": ("lm_mux2_1", True), "stage": ("lm_saff_1", True),
                    "drive_p": ("lm_einvn_1", True), "drive_n": ("lm_einvn_1", True)}
    assert nets["out_p"] and nets["out_n"]
    assert not nets["next"] and not nets["seed"]

    # the supply pins are joined before the hold, which global_connect would pass over
    assert re.search(r"^prbs7: 4 lm_ instances are dont_touch$", done.stdout, re.M)


@pytest.mark.parametrize("netlist, message", [
    ("kit_only.v", "prbs7: the netlist has no lm_ instance to hold"),
    ("one_output.v", "prbs7: the netlist has no net out_n"),
])
def test_hold_fails_without_its_cells(tmp_path, netlist, message):
    done, _, _ = openroad(tmp_path, netlist, f"source {BLOCK / 'dont_touch.tcl'}\n")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_release_buffers_inputs_and_holds_again(tmp_path):
    steps = f"""
initialize_floorplan -die_area {{0 0 40.32 37.8}} -core_area {{4.8 7.56 35.52 30.24}} -site CoreSite
source {BLOCK / 'tracks.tcl'}
place_pins -hor_layers Metal3 -ver_layers Metal2
source {BLOCK / 'dont_touch.tcl'}
source {BLOCK / 'release.tcl'}
buffer_ports
"""
    done, held, nets = openroad(tmp_path, "shared_outputs.v", steps)
    assert done.returncode == 0
    assert all(state for master, state in held.values() if master.startswith("lm_"))
    assert "prbs7: 4 lm_ instances are dont_touch again after buffer_ports" in done.stdout

    # the inputs that feed lm_ pins now pass a kit buffer, and the shared outputs none
    buffers = sorted(name for name, (master, _) in held.items() if master.startswith("sg13g2_buf"))
    print(f"buffers: {buffers}")
    assert len(buffers) == 4
    assert nets["out_p"] and nets["out_n"]
    assert not re.search(r"RSZ-0028\] Inserted [1-9]", done.stdout)


def test_release_holds_again_after_a_failure(tmp_path):
    steps = f"""
source {BLOCK / 'dont_touch.tcl'}
source {BLOCK / 'release.tcl'}
puts "refused: [catch {{clock_tree_synthesis -no_such_option}}]"
"""
    done, held, _ = openroad(tmp_path, "shared_outputs.v", steps)
    assert done.returncode == 0
    assert "refused: 1" in done.stdout
    assert all(state for master, state in held.values() if master.startswith("lm_"))
