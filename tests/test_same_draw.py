"""The trim deck and the measurement decks must see one mismatch draw for one seed."""

import os
import shutil
from pathlib import Path

import pytest

from benches import comshift_bench
from trim import production_trim as trim
from trim import spice

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ["circulator", "varactor", "ota", "negative_conductance", "trim_dac", "bias"]
PROBES = ["xdut.vbu", "xdut.itail", "xdut.vcm", "xdut.p2", "xdut.x", "xdut.xinductor.xota1.tail",
          "xdut.xinductor.xota2.tail", "xdut.centre1", "xdut.centre3"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or not PDK.exists(),
                                reason="needs ngspice and the IHP SG13G2 kit")


@pytest.fixture()
def setting(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    osdi = sorted((PDK / "osdi").glob("*.osdi"))
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" +
                                     "".join(f"osdi {path}\n" for path in osdi))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice.ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    return tmp_path, netlist


def header(seed):
    models = PDK / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt_mismatch", f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
             f".lib {models}/cornerRES.lib res_typ_mismatch", f".lib {models}/cornerCAP.lib cap_typ_mismatch",
             f".option seed={seed} method=gear reltol=1e-4", ".temp 27", ".param vdd=1.2", ".param vddhv=3.3"]
    return "\n".join(lines) + "\n"


def operating_point(folder, netlist, testbench, seed, name, substitutions=None, code=16, gain=16):
    body = (comshift_bench.DECKS / testbench).read_text()
    for key, value in (substitutions or {}).items():
        body = body.replace(f"@{key}@", value)
    control = "\n.control\nop\n" + "".join(f'echo "probe {index} $&v({node})"\n' for index, node in enumerate(PROBES))
    control += f'echo "{spice.DONE}"\n.endc\n'
    params = {"code": code, "gain": gain, "vvar": 0.6, "start_vdd": 0, "start_hv": 0, "ramp": 1e-9, "kick_at": 1, "powered": 1,
              "kickx": 0, "kickp2": 0, "kickrf": 0}
    text = spice.compose("same draw", header(seed), netlist, body + control, params)
    log = spice.run(text, folder, name)
    return [value for _, value in spice.records(log, "probe", 2)]


def test_trim_and_measurement_decks_share_the_draw(setting):
    folder, netlist = setting
    trim_deck = operating_point(folder, netlist, "sp_testbench.cir", 5, "trim_seed5")
    ring_deck = operating_point(folder, netlist, "ring_testbench.cir", 5, "ring_seed5")
    other = operating_point(folder, netlist, "sp_testbench.cir", 6, "trim_seed6")
    assert len(trim_deck) == len(PROBES)
    assert trim_deck == pytest.approx(ring_deck, rel=1e-6, abs=1e-9)
    noise_deck = operating_point(folder, netlist, "noise_testbench.cir", 5, "noise_seed5")
    assert trim_deck == pytest.approx(noise_deck, rel=1e-6, abs=1e-9)
    # A different seed must move the operating point, or the draw was never applied.
    assert max(abs(a - b) for a, b in zip(trim_deck, other)) > 1e-4


def test_logic_testbench_shares_the_draw(setting):
    folder, netlist = setting
    bench = type("Bench", (), {"vdd": 1.2})()
    if not comshift_bench.LOGIC_IMAGE.exists():
        pytest.fail(f"{comshift_bench.LOGIC_IMAGE} is missing; run make rtl")
    held = type("Held", (), {"code": 16, "gain": 16})()
    comshift_bench.copy_logic_image(folder)
    waves, _ = comshift_bench.logic_waves(bench, held)
    waves.update(amplitude_pwl="0 0", vvar_pwl="0 {vvar}", grid_pwl="0 0")
    # The logic holds every code bit low at the operating point, so compare with both codes at 0 there.
    trim_deck = operating_point(folder, netlist, "sp_testbench.cir", 5, "trim_code0", code=0, gain=0)
    logic_deck = operating_point(folder, netlist, "tran_testbench.cir", 5, "tran_seed5", waves, code=0, gain=0)
    assert trim_deck == pytest.approx(logic_deck, rel=1e-6, abs=1e-9)


def test_trim_deck_reads_its_own_conditions(setting, tmp_path):
    folder, netlist = setting
    header_path = tmp_path / "header.spice"
    header_path.write_text(header(5).replace(".temp 27", ".temp -40").replace("vdd=1.2", "vdd=1.08"))
    deck = trim.NgspiceBackend(header_path, netlist, folder).deck()
    assert ".temp 27" in deck and ".param vdd=1.2" in deck
