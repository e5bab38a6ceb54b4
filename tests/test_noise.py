import math

import pytest

from baoweave_bench import noise
from baoweave_bench.command import resolved_receiver
from baoweave_bench.tone import MeasureError

BIAS_CORE = "m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8"
TIA_PAIR = "m.xdut.xti.xmnp.msky130_fd_pr__nfet_01v8_lvt"
LNTA = "m.xdut.xa1.xu1.xmn.msky130_fd_pr__nfet_01v8_lvt"
LNTA_LINE = "m.xdut.xbias.xmnl.msky130_fd_pr__nfet_01v8"
TIA_LINE = "m.xdut.xbias.xmnt.msky130_fd_pr__nfet_01v8"


def printout(densities, frequency, power):
    lines = [f"{name} = {value:.9e}" for name, value in densities.items()]
    lines.append(f"onoise_spectrum = {math.sqrt(power):.9e}")
    lines.append(f"frequency = {frequency:.6e}")
    return lines


def write(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return noise.read_printout(path)


def rf_run(tmp_path):
    """Sources 1 each, LNTA 2, TIA 3 and bias core 4 in power: F_rf = 1 + 6/2, the TIA set apart."""
    return write(tmp_path, "noise_rf.txt", printout({
        "onoise_rs1": 1e-9, "onoise_rs1_thermal": 1e-9, "onoise_rs2": 1e-9,
        f"onoise.{LNTA}": math.sqrt(2) * 1e-9,
        f"onoise.{LNTA}.id": math.sqrt(2) * 1e-9,
        f"onoise.{TIA_PAIR}": math.sqrt(3) * 1e-9,
        f"onoise.{BIAS_CORE}": 2e-9,
    }, 925e6, 11e-18))


def baseband_run(tmp_path, bias=4.0, tia=1.0, lnta=50.0):
    """Contributions as baseband noise factors, f being 4 c^2 f in power against 2 from the sources."""
    def density(factor):
        return 2 * noise.CONVERSION * math.sqrt(factor)
    return write(tmp_path, "noise_bb.txt", printout({
        "onoise_rs1": 1.0, "onoise_rs2": 1.0,
        f"onoise.{BIAS_CORE}": density(bias),
        f"onoise.{TIA_PAIR}": density(tia),
        f"onoise.{LNTA}": density(lnta),
    }, 10e6, 2 + 4 * noise.CONVERSION ** 2 * (bias + tia + lnta)))


def test_sides_of_each_run():
    assert noise.side("rs1", "rf") == "source"
    assert noise.side(LNTA, "rf") == "rf"
    assert noise.side(LNTA_LINE, "rf") == "rf"
    assert noise.side("r.xdut.xesd1.xdn.d1", "rf") == "rf"
    assert noise.side(TIA_PAIR, "rf") == "other"
    assert noise.side(TIA_LINE, "rf") == "other"
    assert noise.side("m.xdut.xp1.xr8.xp00.msky130_fd_pr__nfet_01v8_lvt", "rf") == "other"
    assert noise.side(BIAS_CORE, "rf") == "rf"
    assert noise.side(BIAS_CORE, "baseband") == "baseband"
    assert noise.side(TIA_PAIR, "baseband") == "baseband"
    assert noise.side(TIA_LINE, "baseband") == "baseband"
    assert noise.side("m.xdut.xpark.xmn.msky130_fd_pr__nfet_01v8_lvt", "baseband") == "baseband"
    assert noise.side(LNTA, "baseband") == "other"
    assert noise.side("r.xdut.xa2.xu3.xrf.rbody", "baseband") == "other"
    assert noise.side(LNTA_LINE, "baseband") == "other"
    assert noise.side("r.xdut.xlo.xr1.rbody", "baseband") == "other"
    with pytest.raises(ValueError):
        noise.side(BIAS_CORE, "if")


def test_noise_factor_from_known_contributions(tmp_path):
    figures = noise.noise_figures(rf_run(tmp_path), baseband_run(tmp_path), frozen_gain=100)
    assert figures["rf_factor"] == pytest.approx(4.0, rel=1e-6)
    assert figures["baseband_factor"] == pytest.approx(5.0, rel=1e-6)
    assert figures["bias_factor"] == pytest.approx(4.0, rel=1e-6)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(4.0 * math.pi ** 2 / 8 + 5), abs=1e-6)
    assert figures["implied_gain_db"] == pytest.approx(20 * math.log10(100 * math.sqrt(2) / math.pi))


def test_bias_and_tia_counted_at_baseband_and_array_left_out(tmp_path):
    base = noise.noise_figures(rf_run(tmp_path), baseband_run(tmp_path), 100)
    more_bias = noise.noise_figures(rf_run(tmp_path), baseband_run(tmp_path, bias=8.0), 100)
    more_tia = noise.noise_figures(rf_run(tmp_path), baseband_run(tmp_path, tia=2.0), 100)
    more_lnta = noise.noise_figures(rf_run(tmp_path), baseband_run(tmp_path, lnta=500.0), 100)
    assert more_bias["baseband_factor"] - base["baseband_factor"] == pytest.approx(4.0, rel=1e-6)
    assert more_tia["baseband_factor"] - base["baseband_factor"] == pytest.approx(1.0, rel=1e-6)
    assert more_lnta["baseband_factor"] == pytest.approx(base["baseband_factor"], rel=1e-9)


def test_swapped_printouts_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise.noise_figures(baseband_run(tmp_path), rf_run(tmp_path), 100)


def test_printout_without_frequency_fails(tmp_path):
    values = rf_run(tmp_path)
    del values["frequency"]
    with pytest.raises(MeasureError):
        noise.noise_figures(values, baseband_run(tmp_path), 100)


def test_breakdown_ranks_blocks_and_devices(tmp_path):
    blocks, devices = noise.baseband_shares(noise.device_noise(baseband_run(tmp_path, bias=4.0, tia=1.0)))
    assert [name for name, _ in blocks] == ["xbias", "xti"]
    assert devices[0] == (BIAS_CORE, pytest.approx(4.0, rel=1e-6))
    blocks, _ = noise.baseband_shares(noise.device_noise(baseband_run(tmp_path, bias=1.0, tia=4.0)))
    assert [name for name, _ in blocks] == ["xti", "xbias"]


def test_noise_sum_that_does_not_close_fails(tmp_path):
    values = write(tmp_path, "rf.txt", ["onoise_rs1 = 1e-9", "onoise_spectrum = 3e-9"])
    with pytest.raises(MeasureError):
        noise.device_noise(values)


def test_noise_without_source_fails(tmp_path):
    values = write(tmp_path, "rf.txt", ["onoise_r.xdut.xa1.xu1.xrf.rbody = 1e-9", "onoise_spectrum = 1e-9"])
    with pytest.raises(MeasureError):
        noise.split_noise(noise.device_noise(values), "rf")


@pytest.mark.parametrize("text", ["onoise_spectrum = abc\n", "Error: no such vector\n", "frequency 1e7\n"])
def test_garbled_noise_printout_fails(tmp_path, text):
    path = tmp_path / "rf.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise.read_printout(path)


def prepared_run(tmp_path, monkeypatch, scaled="3.4e1", symmetric_gain="1.95e2", skip=None):
    """Printouts of the five runs, each in its own folder as the bench writes them."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for run in noise.RUNS:
        (tmp_path / run).mkdir()
    rf_run(tmp_path / "rf")
    baseband_run(tmp_path / "baseband")
    baseband_run(tmp_path / "symmetric_baseband", bias=0.5)
    (tmp_path / "gain" / "noise_gain.txt").write_text("frozen_gain = 1.0e2\n")
    (tmp_path / "symmetric_gain" / "noise_gain.txt").write_text(f"frozen_gain = {symmetric_gain}\n")
    for run in noise.SCALED_RUNS:
        (tmp_path / run / "noise_scaled.txt").write_text(f"scaled_capacitors = {scaled}\n")
    if skip:
        (tmp_path / skip).unlink()


@pytest.mark.parametrize("skip", ["rf/noise_rf.txt", "baseband/noise_bb.txt", "symmetric_baseband/noise_bb.txt",
                                  "gain/noise_gain.txt", "symmetric_gain/noise_gain.txt",
                                  "symmetric_gain/noise_scaled.txt"])
def test_missing_printout_fails(tmp_path, monkeypatch, skip):
    prepared_run(tmp_path, monkeypatch, skip=skip)
    with pytest.raises(MeasureError):
        noise.measure()


def test_unscaled_baseband_run_fails(tmp_path, monkeypatch):
    prepared_run(tmp_path, monkeypatch, scaled=0)
    with pytest.raises(MeasureError):
        noise.measure()


def test_measure_prints_the_figures_and_writes_the_breakdown(tmp_path, monkeypatch):
    prepared_run(tmp_path, monkeypatch)
    figures = noise.measure()
    assert list(figures)[:2] == ["nf_db", "nf_symmetric_db"]
    assert set(figures) >= {"rf_factor", "baseband_factor", "implied_gain_db", "baseband_factor_symmetric"}
    assert (tmp_path / "noise_breakdown.txt").read_text().splitlines()[1].startswith("xbias 4")
    assert (tmp_path / "noise_breakdown_symmetric.txt").read_text().splitlines()[1].startswith("xti 1")


def test_symmetric_cross_check_from_known_contributions(tmp_path):
    (tmp_path / "symmetric").mkdir()
    symmetric = (baseband_run(tmp_path / "symmetric", bias=0.5, tia=1.0), 195.0)
    figures = noise.noise_figures(rf_run(tmp_path), baseband_run(tmp_path), 100.0, symmetric)
    assert figures["baseband_factor_symmetric"] == pytest.approx(1.5, rel=1e-6)
    assert figures["bias_factor_symmetric"] == pytest.approx(0.5, rel=1e-6)
    assert figures["nf_symmetric_db"] == pytest.approx(10 * math.log10(4.0 * math.pi ** 2 / 8 + 1.5), abs=1e-6)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(4.0 * math.pi ** 2 / 8 + 5), abs=1e-6)
    assert figures["implied_gain_symmetric_db"] == pytest.approx(20 * math.log10(195 * math.sqrt(2) / math.pi))


@pytest.mark.parametrize("gain", [3.0, 90.0, 450.0])
def test_symmetric_run_whose_path_2_cancels_fails(tmp_path, gain):
    (tmp_path / "symmetric").mkdir()
    symmetric = (baseband_run(tmp_path / "symmetric"), gain)
    with pytest.raises(MeasureError, match="did not reach"):
        noise.noise_figures(rf_run(tmp_path), baseband_run(tmp_path), 100.0, symmetric)


def test_symmetric_printout_at_the_wrong_frequency_fails(tmp_path):
    symmetric = (rf_run(tmp_path), 195.0)
    with pytest.raises(MeasureError):
        noise.noise_figures(rf_run(tmp_path), baseband_run(tmp_path), 100.0, symmetric)


def test_each_analysis_gets_its_own_deck(tmp_path):
    from baoweave_bench.command import command_deck
    root = tmp_path / "project"
    decks = {}
    for run, analysis in noise.RUNS.items():
        folder = tmp_path / run
        folder.mkdir()
        receiver = {noise.PATH2_CODES: noise.PATH2_QUADRANT_2} if run.startswith("symmetric") else None
        decks[run] = command_deck(noise.DECK, "/h.spice", "/c.spice", folder,
                                  {noise.ANALYSIS: f".param analysis={analysis}"}, receiver).splitlines()
        assert f".param analysis={analysis}" in decks[run]
        assert decks[run].count(".param analysis=1") == (analysis == 1)
        rx = (folder / "baoweave_rx.spice").read_text().splitlines()
        assert (noise.PATH2_QUADRANT_2 in rx) == run.startswith("symmetric")
        assert (noise.PATH2_CODES in rx) != run.startswith("symmetric")
    assert not root.exists()


def test_symmetric_codes_are_quadrant_2_of_every_segment():
    from pathlib import Path
    receiver = (Path(__file__).resolve().parents[1] / "circuits" / "baoweave_rx.spice").read_text()
    assert receiver.splitlines().count(noise.PATH2_CODES) == 1
    pins = noise.PATH2_CODES.split()[-8:]
    tied = noise.PATH2_QUADRANT_2.split()[-8:]
    assert pins == [f"r2_q{bit}" for bit in range(8)]
    levels = [{"vss": 0, "vdd": 1}[net] for net in tied]
    assert [levels[2 * segment] + 2 * levels[2 * segment + 1] for segment in range(4)] == [2, 2, 2, 2]
    assert noise.PATH2_QUADRANT_2.split()[:6] == noise.PATH2_CODES.split()[:6]


SCHEMATIC = """
.subckt slice_unit in out vss
XCC out mix sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
.ends slice_unit
.subckt slice_array rf vss
XCIN in rf sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
XU1 in o1 vss slice_unit
XU2 in o2
+ vss slice_unit
.ends slice_array
"""

EXTRACTED = """
.subckt slice_array_p2 rf vss
X70 in rf sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 in vss 1.3e-15
X12 a b sky130_fd_pr__cap_mim_m3_1 l=22 w=22 $ unit 3
.ends slice_array_p2
.subckt tia inp inn
XCsp inp vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2
.ends tia
"""


def test_array_capacitors_found_by_master_not_by_name():
    assert noise.array_capacitors(SCHEMATIC + EXTRACTED) == [
        "xdut.xa1.xcin", "xdut.xa1.xu1.xcc", "xdut.xa1.xu2.xcc", "xdut.xa2.x70", "xdut.xa2.x12"]


@pytest.mark.parametrize("netlist", [SCHEMATIC, EXTRACTED, SCHEMATIC.replace("sky130_fd_pr__cap_mim_m3_1", "cap")
                                     + EXTRACTED])
def test_array_without_capacitors_fails(netlist):
    with pytest.raises(MeasureError):
        noise.array_capacitors(netlist)


def test_noise_deck_scales_the_array_capacitors(tmp_path):
    from baoweave_bench.command import command_deck
    replace = {noise.SCALED_PRINT: "\n".join(noise.scaling_lines(["xdut.xa1.x70"]))}
    lines = command_deck(noise.DECK, "/run/header.spice", "/run/cells.spice", tmp_path,
                         replace).splitlines()
    lines = [line.strip() for line in lines]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include baoweave_rx.spice" in lines
    scaled = lines.index("let scaled_capacitors = 1")
    assert lines[scaled + 2] == "alter @c.xdut.xa1.x70.c1[capacitance] = value*92.5"
    assert lines[scaled + 3] == noise.SCALED_PRINT


def test_simulate_without_signoff_settings_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        noise.simulate()


def test_lnta_line_names_are_devices_of_that_line():
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "circuits" / "bias_gen.spice").read_text().lower()
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "x"}
    assert set(noise.LNTA_LINE) <= set(lines)
    assert all(not name.startswith(("xrt", "xmt", "xct", "xmn1")) for name in noise.LNTA_LINE)
    assert "vbp_lnta" in lines["xma4"] and "vbp_lnta" in lines["xmlk"]


def test_every_bias_device_has_a_side():
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "circuits" / "bias_gen.spice").read_text().lower()
    names = [line.split()[0] for line in text.splitlines() if line[:1] == "x"]
    lines = set(noise.LNTA_LINE) | set(noise.BASEBAND_LINES)
    core = [name for name in names if name not in lines]
    assert set(core) == {"xmn1", "xmn2", "xmp1", "xmp2", "xr1", "xcn", "xcp", "xms1", "xms2", "xms3"}
    assert lines <= set(names)


def test_noise_deck_keeps_the_sequenced_pins_low():
    from pathlib import Path
    deck = (Path(__file__).resolve().parents[1] / "benches" / "noise.sp").read_text()
    noise.check_sequenced_pins(deck)
    with pytest.raises(MeasureError, match="code2"):
        noise.check_sequenced_pins(deck.replace("code2=0", "code2=3"))
    with pytest.raises(MeasureError, match="walk_on"):
        noise.check_sequenced_pins(deck.replace("walk_on=0", ""))


def test_receiver_cosim_file_linked_into_the_run(tmp_path):
    root = tmp_path / "project"
    (root / "build").mkdir(parents=True)
    (root / "build" / "Seq.vvp").write_text("compiled")
    folder = tmp_path / "run"
    folder.mkdir()
    text = '.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/Seq.vvp"]\n'
    resolved = resolved_receiver(text, root, folder)
    assert resolved == '.model seq d_cosim simulation="ivlng" sim_args=["./seq.vvp"]\n'
    assert (folder / "seq.vvp").read_text() == "compiled"
    with pytest.raises(MeasureError, match="make cosim"):
        resolved_receiver(text.replace("Seq.vvp", "other.vvp"), root, folder)
