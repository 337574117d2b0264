# ----------------------------------------------------------------------------
# test_rfmeas.py   Known answers for the bench measurements
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rfbench  # noqa: E402
import rfmeas  # noqa: E402
import replica_reference  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_deck(folder, lines):
    deck = Path(folder, "case.sp")
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# ============================================================================
# Rollett K and delta
# ============================================================================

def test_rollett_known_answer_and_sign_of_s12():
    one = np.array([0.5 + 0j])
    k, delta = rfmeas.rollett(one, np.array([0.1 + 0j]), np.array([2.0 + 0j]), one)
    assert k[0] == pytest.approx(1.25625, rel=1e-9)
    assert delta[0] == pytest.approx(0.05, rel=1e-9)
    k, delta = rfmeas.rollett(one, np.array([-0.1 + 0j]), np.array([2.0 + 0j]), one)
    assert k[0] == pytest.approx(1.75625, rel=1e-9)
    assert delta[0] == pytest.approx(0.45, rel=1e-9)


def test_rollett_rejects_a_unilateral_two_port():
    with pytest.raises(MeasureError):
        rfmeas.rollett(np.array([0.5]), np.array([0.0]), np.array([2.0]), np.array([0.5]))


def test_stability_picks_the_worst_of_both_codes_in_either_order(tmp_path, capsys):
    table = CASES / "two_port_sp.txt"
    better = CASES / "two_port_sp_lossy.txt"
    for first, second in ((table, better), (better, table)):
        (tmp_path / "stability_code0.txt").write_text(first.read_text())
        (tmp_path / "stability_code15.txt").write_text(second.read_text())
        rfmeas.stability(tmp_path)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["k_min"]) == pytest.approx(1.25625, rel=1e-6)
        assert float(printed["delta_max"]) == pytest.approx(0.45, rel=1e-6)


# ============================================================================
# Noise figure
# ============================================================================

def test_noise_figure_of_a_source_noise_equal_density_is_3_db():
    density = math.sqrt(4 * rfmeas.BOLTZMANN * 290 * 50)
    assert rfmeas.noise_figure_db([density])[0] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert rfmeas.noise_figure_db([0.0])[0] == 0


@pytest.mark.parametrize("celsius", [-40, 105])
def test_matched_attenuator_reads_its_loss_at_its_temperature(tmp_path, celsius):
    # 6 dB pi pad for 50 ohm, through the lna bench's own ports, sweep and figures.
    shunt, series = 150.48, 37.35
    lines = ["* attenuator noise figure", f".temp {celsius}", *rfbench.port_cards(),
             f"R1 rf_in 0 {shunt}", f"R2 rf_in rf_out {series}", f"R3 rf_out 0 {shunt}"]
    lines += rfbench.control(rfbench.rf_sweep_cards(5))
    run_deck(tmp_path, lines)
    figures = rfbench.rf_figures(tmp_path, report=lambda line: None)
    loss = 10 ** (-figures["s21_min_db"] / 10)
    assert loss == pytest.approx(3.98, rel=0.01)
    expected = 1 + (loss - 1) * (273.15 + celsius) / 290
    assert 10 ** (figures["nf_max_db"] / 10) == pytest.approx(expected, rel=0.005)


def write_band(folder, s21_db):
    frequency = np.linspace(3.1e9, 4.85e9, len(s21_db))
    s21 = 10 ** (np.asarray(s21_db) / 20)
    rows = ["frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"]
    rows += [f"{f:.9g} 0.1 0 {g:.9g} 0 0.01 0 0.1 0" for f, g in zip(frequency, s21)]
    Path(folder, "sp.txt").write_text("\n".join(rows) + "\n")
    rows = ["frequency inoise_spectrum"] + [f"{f:.9g} 1e-9" for f in frequency]
    Path(folder, "noise.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("s21_db", [[10.0, 11.5, 12.0, 11.0], [12.0, 11.0, 11.5, 10.0]])
def test_ripple_is_the_band_spread_whichever_edge_is_low(tmp_path, s21_db):
    write_band(tmp_path, s21_db)
    figures = rfbench.rf_figures(tmp_path, report=lambda line: None)
    assert figures["s21_ripple_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["s21_min_db"] == pytest.approx(10.0, abs=1e-6)


def test_ripple_refuses_one_point_or_a_gap():
    with pytest.raises(MeasureError):
        rfmeas.ripple_db([11.0])
    with pytest.raises(MeasureError):
        rfmeas.ripple_db([11.0, float("nan"), 12.0])


# ============================================================================
# Loop gain and phase margin
# ============================================================================

def two_pole_loop(frequency, gain=50.0, poles=(1e6, 20e6), z_in=1e3, z_out=100.0):
    s = 2j * math.pi * frequency
    forward = gain / ((1 + s / (2 * math.pi * poles[0])) * (1 + s / (2 * math.pi * poles[1])))
    return forward, z_in, z_out


def test_tian_probe_recovers_a_known_loop_gain():
    # Return side: v_return = -A v_forward + z_out i_return; forward side: z_in to ground.
    frequency = np.logspace(3, 9, 301)
    forward, z_in, z_out = two_pole_loop(frequency)
    # Voltage run: v_forward - v_return = 1, and the same current flows through both sides.
    v_forward = 1 / (1 + forward + z_out / z_in)
    v_return = v_forward - 1
    # Current run: both nodes at v; 1 A splits between the two sides.
    v = 1 / (1 / z_in + (1 + forward) / z_out)
    i_probe = v / z_in
    gain = rfmeas.tian_loop_gain(v_return, v_forward, i_probe)
    truth = forward * z_in / (z_in + z_out)
    assert np.allclose(gain, truth, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 7001)
    forward, z_in, z_out = two_pole_loop(frequency)
    truth = forward * z_in / (z_in + z_out)
    crossing = frequency[np.argmin(abs(abs(truth) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e6) + math.atan(crossing / 20e6))
    assert rfmeas.phase_margin_deg(frequency, truth) == pytest.approx(expected, abs=0.2)
    assert rfmeas.phase_margin_deg(frequency, truth * 1e-3) == 180
    assert rfmeas.phase_margin_deg(frequency, -truth) < 1


def test_tian_probe_in_ngspice(tmp_path, capsys):
    # Inverting gain of 40 with two poles, 100 ohm out, 1 kohm in; the probe breaks it at ret/fwd.
    body = ["* loop probe case",
            "Rin fwd 0 1k", "E1 n1 0 fwd 0 -40", "R1 n1 n2 1k", "C1 n2 0 159.15p",
            "E2 n3 0 n2 0 1", "R2 n3 n4 1k", "C2 n4 0 7.9577p", "E3 n5 0 n4 0 1", "Rout n5 ret 100"]
    cards = ["alter @Iinj[acmag] = 0", "ac dec 50 1e3 1e9", "let v_return = v(ret)", "let v_forward = v(fwd)",
             "wrdata loop_v_code0.txt v_return v_forward", "wrdata loop_v_code15.txt v_return v_forward",
             "alter @Vprobe[acmag] = 0", "alter @Iinj[acmag] = 1", "ac dec 50 1e3 1e9", "let i_probe = -i(Vprobe)",
             "wrdata loop_i_code0.txt i_probe", "wrdata loop_i_code15.txt i_probe"]
    run_deck(tmp_path, body + ["Vprobe fwd ret dc 0 ac 1", "Iinj 0 ret dc 0 ac 1"] + rfbench.control(cards))
    frequency = np.logspace(3, 9, 6001)
    s = 2j * math.pi * frequency
    truth = 40 / ((1 + s * 1e3 * 159.15e-12) * (1 + s * 1e3 * 7.9577e-12)) * 1e3 / 1.1e3
    expected = rfmeas.phase_margin_deg(frequency, truth)
    rfmeas.loop(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(printed["loop_gain_max_code0"]) == pytest.approx(40 / 1.1, rel=0.01)


# ============================================================================
# Settled code, tone and average
# ============================================================================

def test_settled_code_weights_code0_as_the_least_bit():
    assert rfmeas.settled_code([1.2, 0, 0, 0], 1.2) == 1
    assert rfmeas.settled_code([0, 0, 0, 1.2], 1.2) == 8
    assert rfmeas.settled_code([1.19, 0.02, 1.18, 0.0], 1.2) == 5


def test_settled_code_refuses_an_unresolved_bit():
    with pytest.raises(MeasureError):
        rfmeas.settled_code([1.2, 0.6, 0, 0], 1.2)


def test_held_code_must_agree_with_what_ngspice_held(tmp_path):
    (tmp_path / "search.txt").write_text((CASES / "search_code6.txt").read_text())
    code, _, _ = rfbench.held_code(tmp_path, "held_code_spice = 6.000000e+00\n", 1.2)
    assert code == 6
    with pytest.raises(MeasureError):
        rfbench.held_code(tmp_path, "held_code_spice = 9.000000e+00\n", 1.2)
    with pytest.raises(MeasureError):
        rfbench.held_code(tmp_path, "no echo\n", 1.2)


def test_searched_code_reads_the_end_of_the_search():
    assert rfbench.searched_code(CASES / "powerup_code3.txt", 1.08) == (3, pytest.approx(0.62))
    assert rfbench.searched_code(CASES / "powerup_code5.txt", 1.08) == (5, pytest.approx(0.60))


@pytest.mark.parametrize("name", ["powerup_not_done.txt", "search_code6.txt", "garbled_sp.txt", "no_such_table.txt"])
def test_searched_code_refuses_an_unfinished_missing_or_garbled_table(name):
    with pytest.raises(MeasureError):
        rfbench.searched_code(CASES / name, 1.08)


def run_powerup(tmp_path, monkeypatch, codes):
    """The power-up bench with each ngspice run replaced by a table of the code in codes."""
    decks = {}

    def run(folder, name, lines, minutes=10):
        decks[name] = "\n".join(lines)
        Path(folder, f"{name}.txt").write_text((CASES / codes[name]).read_text())
        return ""

    monkeypatch.setattr(rfbench, "build_logic", lambda folder: None)
    monkeypatch.setattr(rfbench, "run_ngspice", run)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_macro a\n.ends\n")
    rfbench.powerup({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08", "SIGNOFF_HEADER": "header.spice",
                     "SIGNOFF_NETLIST": str(netlist)})
    return decks


@pytest.mark.parametrize("powerup, settled, shift", [(3, 5, -2), (5, 3, 2), (5, 5, 0)])
def test_powerup_gives_its_code_less_the_settled_one(tmp_path, monkeypatch, capsys, powerup, settled, shift):
    run_powerup(tmp_path, monkeypatch, {"powerup": f"powerup_code{powerup}.txt", "settled": f"powerup_code{settled}.txt"})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (printed["code_powerup"], printed["code_settled"], printed["code_shift"]) == (str(powerup), str(settled), str(shift))


def test_powerup_ramps_vdd_and_iref_together_and_releases_after_the_wait(tmp_path, monkeypatch):
    decks = run_powerup(tmp_path, monkeypatch, {"powerup": "powerup_code5.txt", "settled": "powerup_code5.txt"})
    release = rfbench.POWERUP_RAMP_NS + rfbench.POWERUP_WAIT_NS
    ramp = rfbench.POWERUP_RAMP_NS
    assert f"Vdd    vdd    0 pwl(0 0 {ramp}n {{vdd}})" in decks["powerup"]
    assert f"Iref   0 iref pwl(0 0 {ramp}n {{50u * iref_scale}})" in decks["powerup"]
    assert f"Vrst   rst_source 0 pwl(0 0 {release}n 0 {release + 1}n {{vdd}})" in decks["powerup"]
    assert "Vdd    vdd    0 dc {vdd}" in decks["settled"]
    assert "Iref   0 iref dc {50u * iref_scale}" in decks["settled"]


def test_powerup_fails_when_a_search_never_ends(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        run_powerup(tmp_path, monkeypatch, {"powerup": "powerup_not_done.txt", "settled": "powerup_code5.txt"})


@pytest.mark.parametrize("powerup, settled, difference", [("powerup_code5_vg_high.txt", "powerup_code5.txt", "1"),
                                                          ("powerup_code5.txt", "powerup_code5_vg_high.txt", "-1")])
def test_powerup_gives_the_vg_difference_at_the_same_code(tmp_path, monkeypatch, capsys, powerup, settled, difference):
    run_powerup(tmp_path, monkeypatch, {"powerup": powerup, "settled": settled})
    assert f"vg_difference_mv = {difference}\n" in capsys.readouterr().out


def test_powerup_gives_no_vg_difference_across_codes(tmp_path, monkeypatch, capsys):
    run_powerup(tmp_path, monkeypatch, {"powerup": "powerup_code3.txt", "settled": "powerup_code5.txt"})
    assert "vg_difference_mv" not in capsys.readouterr().out


def test_tone_amplitude_on_uneven_samples():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 4e-9], rng.uniform(0, 4e-9, 4000)]))
    wave = 0.1 + 0.3 * np.sin(2 * math.pi * 4e9 * time + 0.4) + 0.05 * np.sin(2 * math.pi * 8e9 * time)
    assert rfmeas.tone_amplitude(time, wave, 4e9, 0, 4e-9) == pytest.approx(0.3, rel=0.005)
    with pytest.raises(MeasureError):
        rfmeas.tone_amplitude(time, wave, 4e9, 3.9e-9, 4e-9)


def test_average_of_a_step():
    time = np.array([0, 1, 2, 3, 4.0])
    values = np.array([0, 0, 2, 2, 2.0])
    assert rfmeas.average(time, values, 2, 4) == pytest.approx(2)
    assert rfmeas.average(time, values, 0, 4) == pytest.approx(1.25)
    with pytest.raises(MeasureError):
        rfmeas.average(time, values, 0, 5)


# ============================================================================
# Missing and garbled tables
# ============================================================================

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        rfmeas.read_table(tmp_path / "absent.txt", ["S_2_1"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text((CASES / "garbled_sp.txt").read_text())
    with pytest.raises(MeasureError):
        rfmeas.read_table(path, ["S_1_1", "S_2_1", "S_1_2", "S_2_2"])


def test_cut_table_fails(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text((CASES / "two_port_sp.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(MeasureError):
        rfmeas.read_table(path, ["S_1_1", "S_2_1", "S_1_2", "S_2_2"])


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text((CASES / "two_port_sp.txt").read_text())
    with pytest.raises(MeasureError):
        rfmeas.read_table(path, ["inoise_spectrum"])


def test_sweep_that_misses_the_band_fails():
    frequency = np.linspace(3.5e9, 4.85e9, 10)
    with pytest.raises(MeasureError):
        rfmeas.in_band(frequency, frequency, 3.1e9, 4.85e9)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert rfbench.main(["rfbench.py", "lna"]) == 1


# ============================================================================
# Settle bench checks
# ============================================================================

def test_same_draw_accepts_a_kept_draw_and_refuses_a_new_one(capsys):
    rfbench.same_draw("v(xdut.xopen.xmacro.vg) = 5.1730e-01\n", 0.51729)
    assert "vg_hold_minus_search_mv = 0.01" in capsys.readouterr().out
    with pytest.raises(MeasureError):
        rfbench.same_draw("v(xdut.xopen.xmacro.vg) = 5.1730e-01\n", 0.5193)
    with pytest.raises(MeasureError):
        rfbench.same_draw("v(xdut.xopen.xmacro.vg) = 5.1730e-01\n", 0.5153)
    with pytest.raises(MeasureError):
        rfbench.same_draw("no op printed\n", 0.5173)


def test_replica_margins_at_the_last_strobe(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    time = np.linspace(0, 1e-6, 1001)
    strobe = np.where((time > 0.2e-6) & (time < 0.3e-6) | (time > 0.6e-6) & (time < 0.7e-6), 1.2, 0.0)
    late = time >= 0.5e-6
    devices = rfbench.replica_devices(None)
    # after 0.5 us: replica a 150 mV, replica b 80 mV, cascode a 120 mV, cascode b 50 mV
    levels = {
        "replica_a": (0.10, 0.45), "replica_b": (0.10, 0.38),
        "cascode_a": (0.45, 0.77), "cascode_b": (0.38, 0.63),
    }
    columns = {}
    for name, (drain, source, saturation) in devices.items():
        if name.startswith("replica"):
            columns[f"v({source})"] = np.full_like(time, levels[name][0])
        columns[f"v({drain})"] = np.where(late, levels[name][1], 0.9)
        columns[saturation] = np.full_like(time, 0.2)
    rfbench.replica_margins(time, columns, strobe)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vds_margin_replica_a_mv"]) == pytest.approx(150, abs=1e-6)
    assert float(printed["vds_margin_replica_b_mv"]) == pytest.approx(80, abs=1e-6)
    assert float(printed["vds_margin_cascode_a_mv"]) == pytest.approx(120, abs=1e-6)
    assert float(printed["vds_margin_cascode_b_mv"]) == pytest.approx(50, abs=1e-6)
    with pytest.raises(MeasureError):
        rfbench.replica_margins(time, columns, np.zeros_like(time))


REPLICA_BLOCK = [
    ".subckt gm_replica vg vcas search irefp irefn ia ib vdd vss",
    "X3 vss vss vss vss sg13_lv_nmos w=4u l=0.13u",
    "X4 drain_b cas_gate ib vss sg13_lv_nmos w=4u l=0.13u m=85",
    "X5 ia cas_gate drain_a vss sg13_lv_nmos w=3u l=0.13u m=20",
    "X7 source_b1 irefp drain_b vss sg13_lv_nmos ad=1p w=4u l=0.13u",
    "X9 drain_a irefn source_a1 vss sg13_lv_nmos ad=1p w=4u",
    "+ l=0.13u",
    "X12 drain_a irefn source_a1 vss sg13_lv_nmos ad=1p w=4u l=0.13u",
    ".ends gm_replica",
    ".subckt lna_core rf_in rf_out lg_a lg_b ls lsh lse_a lse_b fbr vg vcas vbp active wake vdd vss",
    ".ends lna_core", ""]

# The same devices in the macro's flat extraction, where the replica's
# inner nets carry its instance name and its ports the macro's nets.
REPLICA_FLAT = [
    ".subckt lna_macro rf_in rf_out lg_a gate fbr ls lsh lse_a lse_b iref code0 code1 code2 code3",
    "+ strobe search cmp active wake vdd vss",
    "X3 vss vss vss vss sg13_lv_nmos w=4u l=0.13u",
    "X40 xrep_drain_b xrep_cas_gate ib vss sg13_lv_nmos w=4u l=0.13u m=85",
    "X41 ia xrep_cas_gate xrep_drain_a vss sg13_lv_nmos w=3u l=0.13u m=20",
    "X70 xrep_source_b1 irefp xrep_drain_b vss sg13_lv_nmos ad=1p w=4u l=0.13u",
    "X90 xrep_drain_a irefn xrep_net_9 vss sg13_lv_nmos ad=1p w=4u l=0.13u",
    ".ends lna_macro", ""]


def test_replica_probes_follow_the_netlist_that_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    schematic = rfbench.replica_devices(None)
    assert schematic["cascode_b"] == ("xdut.xopen.xmacro.ib", "xdut.xopen.xmacro.xrep.drain_b",
                                      "@n.xdut.xopen.xmacro.xrep.xmcb.nsg13_lv_nmos[vdss]")
    assert schematic["replica_a"] == ("xdut.xopen.xmacro.xrep.drain_a", "xdut.xopen.xmacro.xrep.source_a1",
                                      "@n.xdut.xopen.xmacro.xrep.xmra1.nsg13_lv_nmos[vdss]")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(REPLICA_BLOCK))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    devices = rfbench.replica_devices(rfbench.running_netlist())
    assert devices["replica_a"] == ("xdut.xopen.xmacro.xrep.drain_a", "xdut.xopen.xmacro.xrep.source_a1",
                                    "@n.xdut.xopen.xmacro.xrep.x9.nsg13_lv_nmos[vdss]")
    assert devices["replica_b"][2] == "@n.xdut.xopen.xmacro.xrep.x7.nsg13_lv_nmos[vdss]"
    assert devices["cascode_a"] == ("xdut.xopen.xmacro.ia", "xdut.xopen.xmacro.xrep.drain_a",
                                    "@n.xdut.xopen.xmacro.xrep.x5.nsg13_lv_nmos[vdss]")
    assert devices["cascode_b"][2] == "@n.xdut.xopen.xmacro.xrep.x4.nsg13_lv_nmos[vdss]"
    saves = rfbench.replica_saves()
    assert "@n.xdut.xopen.xmacro.xrep.x7.nsg13_lv_nmos[vdss]" in saves
    assert len(saves) == len(set(saves))
    netlist.write_text(netlist.read_text().replace("irefp drain_b", "irefn drain_b"))
    with pytest.raises(MeasureError):
        rfbench.replica_devices(rfbench.running_netlist())


def test_replica_probes_in_the_flat_macro():
    devices = rfbench.replica_devices("\n".join(REPLICA_FLAT))
    assert devices["replica_a"] == ("xdut.xopen.xmacro.xrep_drain_a", "xdut.xopen.xmacro.xrep_net_9",
                                    "@n.xdut.xopen.xmacro.x90.nsg13_lv_nmos[vdss]")
    assert devices["replica_b"] == ("xdut.xopen.xmacro.xrep_drain_b", "xdut.xopen.xmacro.xrep_source_b1",
                                    "@n.xdut.xopen.xmacro.x70.nsg13_lv_nmos[vdss]")
    assert devices["cascode_a"] == ("xdut.xopen.xmacro.ia", "xdut.xopen.xmacro.xrep_drain_a",
                                    "@n.xdut.xopen.xmacro.x41.nsg13_lv_nmos[vdss]")
    assert devices["cascode_b"][:2] == ("xdut.xopen.xmacro.ib", "xdut.xopen.xmacro.xrep_drain_b")


def test_block_names_in_either_netlist():
    blocks = "\n".join(REPLICA_BLOCK)
    flat = "\n".join(REPLICA_FLAT)
    core = rfbench.Block(blocks, "Xcore")
    assert (core.subckt, core.local("lg_b"), core.node("casc"), core.node("vg")) == \
        ("lna_core", "lg_b", "xdut.xopen.xmacro.xcore.casc", "xdut.xopen.xmacro.vg")
    core = rfbench.Block(flat, "xcore")
    assert (core.subckt, core.local("lg_b"), core.local("casc"), core.node(core.local("casc"))) == \
        ("lna_macro", "gate", "xcore_casc", "xdut.xopen.xmacro.xcore_casc")
    assert rfbench.core_node(core, "ls") == "xdut.xopen.ls"
    assert rfbench.Block(flat, "xbias").local("active") == "active"
    with pytest.raises(MeasureError):
        rfbench.Block(flat, "xnothing")
    with pytest.raises(MeasureError):
        rfbench.macro_is_flat(".subckt gm_replica a b\n.ends gm_replica\n")


def test_replica_units_keep_their_renamed_source_nets():
    netlist = "\n".join([
        ".subckt gm_replica vg vcas search irefp irefn ia ib vdd vss",
        "X1 drain_b cas_gate ib vss sg13_lv_nmos w=4u l=0.13u m=85",
        "X4 net_37_51 irefp drain_b vss sg13_lv_nmos w=4u l=0.13u m=2",
        "X5 drain_a irefn net_31_51 vss sg13_lv_nmos w=4u l=0.13u m=2",
        "X6 drain_a irefn drain_a vss sg13_lv_nmos w=4u l=0.13u m=2",
        ".ends gm_replica", ""])
    assert rfmeas.devices_by_drain_gate(netlist, "gm_replica", "sg13_lv_nmos", "drain_a", "irefn") == [("X5", "net_31_51")]
    assert rfmeas.devices_by_drain_gate(netlist, "gm_replica", "sg13_lv_nmos", "drain_b", "irefp") == [("X4", "net_37_51")]
    with pytest.raises(MeasureError):
        rfmeas.devices_by_drain_gate(netlist, "gm_replica", "sg13_lv_nmos", "drain_b", "irefn")
    with pytest.raises(MeasureError):
        rfmeas.devices_by_drain_gate(netlist, "gm_replica", "sg13_lv_pmos", "drain_a", "irefn")


def test_core_margins_must_all_be_printed(capsys):
    lines = ["vds_margin_m1_mv = 1.7e+02", "vds_margin_m2_mv = 6.1e+02", "vds_margin_m3_mv = 4.5e+02",
             "vds_margin_msk_mv = 1.2e+02", "gm1_rpar = 8.6e+00"]
    rfbench.print_core_margins("\n".join(lines) + "\n")
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [(name, float(value)) for name, value in printed] == [(line.split(" = ")[0], float(line.split(" = ")[1]))
                                                                 for line in lines]
    for missing in range(len(lines)):
        with pytest.raises(MeasureError):
            rfbench.print_core_margins("\n".join(lines[:missing] + lines[missing + 1:]) + "\n")
    with pytest.raises(MeasureError):
        rfbench.print_core_margins("\n".join(lines + lines[-1:]) + "\n")
    with pytest.raises(MeasureError):
        rfbench.print_core_margins("\n".join(lines[:-1] + ["gm1_rpar = n/a"]) + "\n")


# ============================================================================
# Trim DAC law
# ============================================================================

def dac_log(currents, nominal=100.0):
    lines = [f"vg_current_code{code}_ua = {value:.6e}" for code, value in currents.items()]
    return "\n".join(["Circuit: * dac bench", *lines, f"vg_nominal_ua = {nominal:.6e}", ""])


def test_dac_errors_known_answer_and_sign():
    errors = rfmeas.dac_errors({0: 61.2, 6: 100.0, 15: 156.8}, 100.0)
    assert errors[0] == pytest.approx(2.0, abs=1e-9)
    assert errors[6] == pytest.approx(0.0, abs=1e-9)
    assert errors[15] == pytest.approx(-2.0, abs=1e-9)
    assert rfmeas.dac_errors({15: 80.0}, 100.0)[15] == pytest.approx(-50.0, abs=1e-9)


def test_dac_picks_the_largest_error_in_either_order(tmp_path, capsys):
    for currents in ({0: 60.6, 6: 100.0, 15: 152.0}, {0: 57.0, 6: 100.0, 15: 160.8}):
        (tmp_path / "run.log").write_text(dac_log(currents))
        rfmeas.dac(tmp_path)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["dac_error_pct"]) == pytest.approx(5.0, abs=1e-4)


def test_dac_refuses_a_missing_code(tmp_path):
    (tmp_path / "run.log").write_text(dac_log({0: 60.0, 15: 160.0}))
    with pytest.raises(MeasureError):
        rfmeas.dac(tmp_path)


def test_dac_refuses_a_garbled_or_repeated_line(tmp_path):
    text = dac_log({0: 60.0, 6: 100.0, 15: 160.0})
    (tmp_path / "run.log").write_text(text.replace("vg_current_code6_ua = 1", "vg_current_code6_ua = x1"))
    with pytest.raises(MeasureError):
        rfmeas.dac(tmp_path)
    (tmp_path / "run.log").write_text(text + "vg_current_code6_ua = 1.0e+02\n")
    with pytest.raises(MeasureError):
        rfmeas.dac(tmp_path)


def test_dac_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        rfmeas.dac(tmp_path)


# ============================================================================
# Replica and comparator blocks
# ============================================================================

def replica_log(side_a, side_b, difference=None):
    difference = side_b - side_a if difference is None else difference
    return "\n".join(["Circuit: * replica bench", f"replica_a_ua = {side_a:.10e}", f"replica_b_ua = {side_b:.10e}",
                      f"replica_diff_ua = {difference:.10e}", ""])


REFERENCE_ROOT = CASES / "replica_reference"


def reference_copy(tmp_path):
    """A writable copy of the case root, sources and reference file."""
    root = tmp_path / "root"
    for source in rfmeas.REPLICA_SOURCES + (rfmeas.REPLICA_REFERENCE,):
        Path(root, source).parent.mkdir(parents=True, exist_ok=True)
        Path(root, source).write_bytes(Path(REFERENCE_ROOT, source).read_bytes())
    return root


def test_replica_reference_known_answer():
    references = rfmeas.read_replica_reference(REFERENCE_ROOT / rfmeas.REPLICA_REFERENCE, REFERENCE_ROOT)
    assert references == {"tt": pytest.approx(2500.0, abs=1e-9), "ss_hot": pytest.approx(2750.0, abs=1e-9)}
    text = (REFERENCE_ROOT / rfmeas.REPLICA_REFERENCE).read_text()
    assert text.splitlines()[0] == rfmeas.REPLICA_HEADER
    assert "make replica-reference" in rfmeas.REPLICA_HEADER


def test_replica_error_known_answer_and_sign():
    references = {"tt": 2500.0, "ss_hot": 2750.0}
    assert rfmeas.replica_error(2550.0, "tt", references) == pytest.approx(2.0, abs=1e-9)
    assert rfmeas.replica_error(1250.0, "tt", references) == pytest.approx(-50.0, abs=1e-9)
    assert rfmeas.replica_error(-2500.0, "tt", references) == pytest.approx(-200.0, abs=1e-9)
    assert rfmeas.replica_error(2750.0, "ss_hot", references) == pytest.approx(0.0, abs=1e-9)


def test_replica_reads_its_corner_and_both_sides(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    (tmp_path / "run.log").write_text(replica_log(600.0, 600.0 + 0.99 * 2750.0))
    rfmeas.replica(tmp_path, REFERENCE_ROOT)
    assert capsys.readouterr().out == "replica_diff_error_pct = -1\n"
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    rfmeas.replica(tmp_path, REFERENCE_ROOT)
    assert capsys.readouterr().out == "replica_diff_error_pct = 8.9\n"
    (tmp_path / "run.log").write_text(replica_log(600.0 + 0.99 * 2750.0, 600.0, 0.99 * 2750.0))
    with pytest.raises(MeasureError):
        rfmeas.replica(tmp_path, REFERENCE_ROOT)


def test_replica_fails_on_a_corner_the_reference_lacks(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    (tmp_path / "run.log").write_text(replica_log(600.0, 3100.0))
    with pytest.raises(MeasureError, match="make replica-reference"):
        rfmeas.replica(tmp_path, REFERENCE_ROOT)


def test_replica_reference_stale(tmp_path):
    for source in rfmeas.REPLICA_SOURCES:
        root = reference_copy(tmp_path / source.replace("/", "_"))
        rfmeas.read_replica_reference(root / rfmeas.REPLICA_REFERENCE, root)
        with Path(root, source).open("a") as handle:
            handle.write("* one more line\n")
        with pytest.raises(MeasureError, match="stale.*make replica-reference"):
            rfmeas.read_replica_reference(root / rfmeas.REPLICA_REFERENCE, root)


def test_replica_reference_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    root = reference_copy(tmp_path)
    (root / rfmeas.REPLICA_REFERENCE).unlink()
    (tmp_path / "run.log").write_text(replica_log(600.0, 3100.0))
    with pytest.raises(MeasureError, match="missing.*make replica-reference"):
        rfmeas.replica(tmp_path, root)


@pytest.mark.parametrize("case", ["no_header.txt", "bad_number.txt", "extra_word.txt", "unknown_line.txt",
                                  "repeated.txt", "negative.txt", "no_fingerprint.txt", "no_corner.txt"])
def test_replica_reference_garbled(case):
    with pytest.raises(MeasureError, match="make replica-reference"):
        rfmeas.read_replica_reference(REFERENCE_ROOT / case, REFERENCE_ROOT)


def test_replica_reference_writer_refuses_a_wrong_difference():
    with pytest.raises(MeasureError):
        rfmeas.replica_reference_text({"tt": -2500.0}, REFERENCE_ROOT)
    with pytest.raises(MeasureError):
        rfmeas.replica_reference_text({"tt": math.nan}, REFERENCE_ROOT)


def test_replica_reference_reads_the_configuration_corners(monkeypatch):
    monkeypatch.setattr(replica_reference, "ROOT", REFERENCE_ROOT)
    assert replica_reference.corners("corners.toml") == ["tt", "ss_hot"]
    for case in ("corners_repeated.toml", "corners_garbled.toml", "no_such.toml"):
        with pytest.raises(MeasureError):
            replica_reference.corners(case)


def test_replica_refuses_a_missing_or_garbled_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError):
        rfmeas.replica(tmp_path, REFERENCE_ROOT)
    (tmp_path / "run.log").write_text(replica_log(600.0, 3100.0).replace("replica_b_ua = ", "replica_b_ua = x"))
    with pytest.raises(MeasureError):
        rfmeas.replica(tmp_path, REFERENCE_ROOT)
    (tmp_path / "run.log").write_text(replica_log(600.0, 3100.0) + "replica_a_ua = 6.0e+02\n")
    with pytest.raises(MeasureError):
        rfmeas.replica(tmp_path, REFERENCE_ROOT)


def test_trip_decisions_count_each_side():
    assert rfmeas.trip_decisions(1.19, 0.01, 1.2) == 2
    assert rfmeas.trip_decisions(0.01, 1.19, 1.2) == 0
    assert rfmeas.trip_decisions(1.19, 1.19, 1.2) == 1
    assert rfmeas.trip_decisions(0.01, 0.01, 1.2) == 1
    assert rfmeas.trip_decisions(0.6, 0.6, 1.2) == 0
    with pytest.raises(MeasureError):
        rfmeas.trip_decisions(1.2, 0.0, 0.0)


def test_trip_reads_the_log_and_refuses_a_missing_line(tmp_path, capsys):
    lines = ["cmp_above_v = 1.3199e+00", "cmp_below_v = 2.0e-07", "trip_vdd_v = 1.32e+00"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    rfmeas.trip(tmp_path)
    assert capsys.readouterr().out == "trip_correct = 2\n"
    for missing in range(len(lines)):
        (tmp_path / "run.log").write_text("\n".join(lines[:missing] + lines[missing + 1:]) + "\n")
        with pytest.raises(MeasureError):
            rfmeas.trip(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError):
        rfmeas.trip(tmp_path)


# ============================================================================
# Devices in a netlist
# ============================================================================

NETLIST = (CASES / "core_netlist.spice").read_text()


def test_devices_found_by_their_nets_in_their_own_subcircuit():
    assert rfmeas.devices_by_terminals(NETLIST, "lna_core", "sg13_lv_nmos", "casc", "lg_b", "ls") == ["X0"]
    assert rfmeas.devices_by_terminals(NETLIST, "LNA_CORE", "sg13_lv_nmos", "lse_a", "vcas", "casc") == ["X1", "X3"]
    assert rfmeas.devices_by_terminals(NETLIST, "lna_core", "sg13_lv_pmos", "lse_a", "vcas", "casc") == ["X2"]


def test_devices_with_drain_and_source_swapped_are_found():
    assert rfmeas.devices_by_terminals(NETLIST, "lna_core", "sg13_lv_nmos", "ls", "lg_b", "casc") == ["X0"]
    assert rfmeas.devices_by_terminals(NETLIST, "lna_core", "sg13_lv_nmos", "casc", "vcas", "lse_a") == ["X1", "X3"]


def test_devices_on_other_nets_or_in_a_missing_subcircuit_fail():
    with pytest.raises(MeasureError):
        rfmeas.devices_by_terminals(NETLIST, "lna_core", "sg13_lv_nmos", "casc", "ls", "lg_b")
    with pytest.raises(MeasureError):
        rfmeas.devices_by_terminals(NETLIST, "lna_core", "sg13_lv_pmos", "casc", "lg_b", "ls")
    with pytest.raises(MeasureError):
        rfmeas.devices_by_terminals(NETLIST, "bias_dac", "sg13_lv_nmos", "casc", "lg_b", "ls")


def test_series_chain_follows_the_stripes_of_one_resistor_either_way():
    assert rfmeas.series_chain(NETLIST, "lna_core", "rsil", "lse_a", "vdd") == ["X11", "X12", "X13"]
    assert rfmeas.series_chain(NETLIST, "lna_core", "rsil", "vdd", "lse_a") == ["X13", "X12", "X11"]
    assert rfmeas.series_chain(NETLIST, "lna_core", "rsil", "lse_a", "lse_b") == ["X14", "X15"]


def test_series_chain_refuses_a_branch_a_port_or_a_missing_end():
    branched = NETLIST.replace("X17 fb tap", "X17 n1 tap")
    with pytest.raises(MeasureError):
        rfmeas.series_chain(branched, "lna_core", "rsil", "lse_a", "vdd")
    with pytest.raises(MeasureError):
        rfmeas.series_chain(NETLIST, "lna_core", "rsil", "lse_a", "fb")
    with pytest.raises(MeasureError):
        rfmeas.series_chain(NETLIST, "lna_core", "rsil", "lse_a", "gnd")


# ============================================================================
# Model against transistors
# ============================================================================

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_largest_error_picks_the_worst_code_whichever_sign(sign):
    transistor = {0: 12.0, 4: 13.0, 8: 14.0}
    model = {0: 12.1, 4: 13.0 + sign * 0.4, 8: 13.8}
    error, code = rfbench.largest_error(model, transistor)
    assert error == pytest.approx(0.4, abs=1e-9)
    assert code == 4
    # the same figures in the other order of insertion
    error, code = rfbench.largest_error(dict(reversed(model.items())), dict(reversed(transistor.items())))
    assert (error, code) == (pytest.approx(0.4, abs=1e-9), 4)


def test_largest_error_refuses_unequal_or_empty_codes():
    with pytest.raises(MeasureError):
        rfbench.largest_error({0: 12.0, 4: 13.0}, {0: 12.0, 8: 14.0})
    with pytest.raises(MeasureError):
        rfbench.largest_error({}, {})


def test_core_probes_in_the_flat_macro():
    cards = rfbench.margin_cards((CASES / "macro_flat_core.spice").read_text())
    assert cards[0] == ("let vds_margin_m1_mv = 1000 * (v(xdut.xopen.xmacro.xcore_casc) - v(xdut.xopen.ls)"
                        " - @n.xdut.xopen.xmacro.x20.nsg13_lv_nmos[vdss])")
    assert ("let vds_margin_m3_mv = 1000 * (v(vdd) - v(xdut.xopen.xmacro.xcore_src)"
            " - @n.xdut.xopen.xmacro.x22.nsg13_lv_nmos[vdss])") in cards
    assert "let gm1 = gm1 + @n.xdut.xopen.xmacro.x20.nsg13_lv_nmos[gm]" in cards
    assert [card for card in cards if card.startswith("let rpar = rpar")] == [
        "let rpar = rpar + @n.xdut.xopen.xmacro.x30.nr1[r_ac]", "let rpar = rpar + @n.xdut.xopen.xmacro.x31.nr1[r_ac]"]
    with pytest.raises(MeasureError):
        rfbench.margin_cards((CASES / "macro_flat_core.spice").read_text().replace("X20 xcore_casc gate", "X20 xcore_casc lg_a"))


# ============================================================================
# Standby and wake-up measurements
# ============================================================================

def test_crossing_time_known_answer_and_direction():
    time = np.linspace(0, 10e-9, 11)
    ramp = np.array([0, 0, 0.3, 0.9, 1.2, 1.2, 1.2, 0.9, 0.3, 0, 0])
    assert rfmeas.crossing_time(time, ramp, 0.6) == pytest.approx(2.5e-9)
    assert rfmeas.crossing_time(time, ramp, 0.6, rising=False) == pytest.approx(7.5e-9)
    assert rfmeas.crossing_time(time, np.concatenate([ramp[:6], ramp[:5]]), 0.6, after=4e-9) == pytest.approx(8.5e-9)
    with pytest.raises(MeasureError):
        rfmeas.crossing_time(time, ramp, 0.6, after=8e-9)
    with pytest.raises(MeasureError):
        rfmeas.crossing_time(time, np.zeros(11), 0.6)


def envelope_tone(envelope, stop=100e-9, frequency=4e9):
    time = np.linspace(0, stop, int(stop * frequency * 64) + 1)
    return time, envelope(time) * np.sin(2 * np.pi * frequency * time)


def test_burst_amplitudes_read_each_window():
    time, wave = envelope_tone(lambda t: np.where(t < 30e-9, 0.5, 1.0))
    amplitudes = rfmeas.burst_amplitudes(time, wave, 4e9, [0.0, 20e-9, 40e-9], (2, 3))
    assert amplitudes == pytest.approx([0.5, 0.5, 1.0], abs=1e-3)
    with pytest.raises(MeasureError):
        rfmeas.burst_amplitudes(time, wave, 4e9, [99e-9], (2, 3))


def test_settling_time_known_answer():
    times = np.arange(1, 11) * 20e-9
    amplitudes = np.array([0.5, 0.6, 0.9, 0.95, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    settled, errors = rfmeas.settling_time(times, amplitudes, 10e-9, 1.0, 0.5)
    assert settled == pytest.approx(50e-9)
    assert errors[0] == pytest.approx(-6.02, abs=0.01)
    assert errors[3] == pytest.approx(-0.446, abs=0.001)


def test_settling_time_takes_the_last_excursion_of_either_sign():
    times = np.arange(1, 11) * 20e-9
    for late in (0.9, 1.1):
        amplitudes = np.array([0.5, 1.0, 1.0, 1.0, 1.0, 1.0, late, 1.0, 1.0, 1.0])
        settled, _ = rfmeas.settling_time(times, amplitudes, 0.0, 1.0, 0.5)
        assert settled == pytest.approx(140e-9)
    assert rfmeas.settling_time(times, np.ones(10), 0.0, 1.0, 0.5)[0] == 0.0


def test_settling_time_refuses_a_record_that_never_settles_or_bad_input():
    times = np.arange(1, 11) * 20e-9
    with pytest.raises(MeasureError):
        rfmeas.settling_time(times, np.r_[np.ones(9), 0.5], 0.0, 1.0, 0.5)
    with pytest.raises(MeasureError):
        rfmeas.settling_time(times, np.r_[np.ones(9), np.nan], 0.0, 1.0, 0.5)
    with pytest.raises(MeasureError):
        rfmeas.settling_time(times, np.ones(10), 0.0, 0.0, 0.5)
    with pytest.raises(MeasureError):
        rfmeas.settling_time(times[::-1], np.ones(10), 0.0, 1.0, 0.5)
    with pytest.raises(MeasureError):
        rfmeas.settling_time(times, np.ones(10), 30e-9, 1.0, 0.5)


def test_standby_readings_known_answer():
    time = np.linspace(0, 6e-6, 6001)
    active = np.where(time < 1e-6, 1.2, 0.0)
    # 10 mA while active, then 3 uA decaying to 1 uA with a 1 us time constant
    current = np.where(time < 1e-6, 10e-3, 1e-6 + 2e-6 * np.exp(-(time - 1e-6) / 1e-6))
    (first, second), entry = rfbench.standby_readings(time, current, active, 1.2)
    assert entry == pytest.approx(1e-6, abs=1e-9)
    assert first == pytest.approx(1 + 2 * math.exp(-2), rel=1e-3)
    assert second == pytest.approx(1 + 2 * math.exp(-3), rel=1e-3)
    with pytest.raises(MeasureError):
        rfbench.standby_readings(time[:3500], current[:3500], active[:3500], 1.2)
    with pytest.raises(MeasureError):
        rfbench.standby_readings(time, current, np.full_like(time, 1.2), 1.2)


def test_macro_read_as_flat_only_when_it_holds_no_blocks():
    blocks = "\n".join(REPLICA_BLOCK)
    flat = "\n".join(REPLICA_FLAT)
    hierarchy = "\n".join([".subckt lna_macro a b", "Xcore a b lna_core", ".ends lna_macro", blocks])
    assert rfbench.macro_is_flat(flat) is True
    assert rfbench.macro_is_flat(flat + "\n" + blocks) is True
    assert rfbench.macro_is_flat(blocks) is False
    assert rfbench.macro_is_flat(hierarchy) is False


def test_bursts_fit_their_span_and_the_gate_follows_them():
    starts = rfbench.burst_starts(1750, 1850)
    assert [round(start * 1e9, 6) for start in starts] == [1750, 1770, 1790, 1810, 1830]
    assert rfbench.burst_starts(1750, 1752) == []
    gate = rfbench.gate_pwl(starts[:1])
    assert gate == "pwl(0 0 1750.0000n 0 1750.1000n 1 1752.5000n 1 1752.6000n 0)"
