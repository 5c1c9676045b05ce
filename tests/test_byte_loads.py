import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def generate(root):
    return subprocess.run(["tclsh", str(root / "hier" / "byte.tcl")], capture_output=True, text=True)


def test_committed_byte_loads_match_their_generator():
    run = generate(ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stdout == (ROOT / "hier" / "byte.spice").read_text()


def test_lumped_devices_keep_the_finger_width():
    text = (ROOT / "hier" / "byte.spice").read_text()
    lumped = re.search(r"\.subckt byte_flop .*?\.ends", text, re.S).group(0)
    cell = (ROOT / "cells" / "flop.spice").read_text()
    widths = re.findall(r"^X\S+ .* w=([0-9.]+)", cell, re.M)
    scaled = re.findall(r"^X\S+ .* w=\{([0-9.]+)\*n\}.* nf=\{n\}$", lumped, re.M)
    assert widths and scaled == widths
    assert "Xfirst first_n ck4 first first_n vdd_byte vss byte_flop n=28" in text
    assert "Xsecond second_n ck4b second second_n vdd_byte vss byte_flop n=56" in text


def test_cell_line_the_generator_cannot_lump_fails(tmp_path):
    for folder in ("hier", "cells"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "hier" / "byte.tcl", tmp_path / "hier")
    shutil.copy(ROOT / "cells" / "delay_unit.spice", tmp_path / "cells")
    cell = (ROOT / "cells" / "flop.spice").read_text()
    (tmp_path / "cells" / "flop.spice").write_text(cell.replace("* clock phases", "R1 clock_n vss 1k"))
    run = generate(tmp_path)
    assert run.returncode != 0
    assert "cannot lump" in run.stderr


@pytest.mark.skipif(shutil.which("ngspice") is None or not COMBINED.is_dir(), reason="needs ngspice and the kit")
def test_lumped_flop_behaves_as_four_flops(tmp_path):
    header = "\n".join(
        [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        + [f".include {COMBINED}/continuous/{name}.spice" for name in
           ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")]
        + [f".include {COMBINED}/corners/tt.spice"])
    flops = "\n".join(f"xf{i} q{i}n clock_a q{i} q{i}n vdd_a 0 flop" for i in range(4))
    deck = f"""* four flops against one lumped flop
{header}
.include {ROOT}/cells/flop.spice
.include {ROOT}/hier/byte.spice
va vdd_a 0 1.8
vb vdd_b 0 1.8
vclock source 0 pulse(0 1.8 0.2n 40p 40p 1.96n 4n)
ra source clock_a 1k
rb source clock_b 1k
{flops}
xlumped qln clock_b ql qln vdd_b 0 byte_flop n=4
.control
set num_threads=1
tran 2p 8.5n
meas tran rise_a when v(clock_a)=0.9 rise=2
meas tran rise_b when v(clock_b)=0.9 rise=2
meas tran fall_a when v(clock_a)=0.9 fall=2
meas tran fall_b when v(clock_b)=0.9 fall=2
meas tran charge_a integ i(va) from=4n to=8.5n
meas tran charge_b integ i(vb) from=4n to=8.5n
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hs\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.M))
    for name in ("rise_a", "rise_b", "fall_a", "fall_b", "charge_a", "charge_b"):
        assert name in figures, run.stdout[-2000:]
    values = {name: float(value) for name, value in figures.items() if name.endswith(("_a", "_b"))}
    assert abs(values["rise_a"] - values["rise_b"]) < 0.1e-12
    assert abs(values["fall_a"] - values["fall_b"]) < 0.1e-12
    assert values["charge_a"] < 0
    assert abs(values["charge_a"] / values["charge_b"] - 1) < 0.005
