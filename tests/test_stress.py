import numpy as np
import pytest

from tools import stress

DETECTOR = """.subckt ferdet_detector VDD VSS RF NB VS VR
* signal diode, its well on an inner node
xsig VS VS RF WELL sg13_lv_pmos w=8u l=0.5u
xrep VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xsink VS NB VSS VSS sg13_lv_nmos w=2u l=2u
xcs VDD VS cap_cmim w=11.5u l=11.5u
.ends ferdet_detector
"""

# the crest sensor in series with a bound device on an inner node, as a later release block may
# have it; the bound device touches neither RF nor any of the named nodes
RELEASE = """.subckt ferdet_release VDD VSS EN RF NB PB VS VR
xbiasdiode BIAS BIAS VDD VDD sg13_lv_pmos w=4u l=1u
xcrest CREST_MID BIAS RF RF sg13_lv_pmos w=4u l=1u
xcrestbound SENSE NB CREST_MID VSS sg13_lv_nmos
+ w=4u l=1u
xtrough SENSE TROUGH VDD VDD sg13_lv_pmos w=4u l=1u
xevent SENSE SENSE VSS VSS sg13_lv_nmos w=2u l=0.13u
xquiet QUIET SENSE VSS VSS sg13_lv_nmos w=3u l=0.13u
xfar FAR PB VDD VDD sg13_lv_pmos w=1u l=1u
xcouple RF TROUGH cap_cmim w=8u l=8u
xcoupler TROUGH BIAS VSS rhigh w=0.5u l=100u
.ends ferdet_release
"""

DECK = """ferdet stress
xdet vdd 0 rf nb vs vr ferdet_detector
xrel vdd 0 en rf nb pb vs vr ferdet_release
xcmp vdd 0 en vs vr nb pb comp ferdet_comparator
"""

NODES = ["rf", "vs", "vr", "nb", "pb", "en", "vdd", "xdet.well", "xrel.bias", "xrel.crest_mid",
         "xrel.sense", "xrel.trough", "xrel.quiet", "xrel.far"]


def setup(tmp_path, monkeypatch, detector=DETECTOR, release=RELEASE, deck=DECK):
    for name, text in (("ferdet_detector.sp", detector), ("ferdet_release.sp", release), ("stress.sp", deck)):
        (tmp_path / name).write_text(text)
    monkeypatch.setattr(stress, "CELLS", {"ferdet_detector": tmp_path / "ferdet_detector.sp",
                                          "ferdet_release": tmp_path / "ferdet_release.sp"})
    monkeypatch.setattr(stress, "DECK", tmp_path / "stress.sp")


def waves(overrides=None, drop=()):
    """Rest levels at VDD = 1.32 V from 0.95 to 2 us, with the carrier's swing on RF from 1 us."""
    time = np.arange(0.95e-6, 2e-6, 0.5e-9)
    carrier = 0.6 * np.sin(2 * np.pi * 40e6 * time) * (time >= 1e-6)
    levels = {"rf": 1.32 + carrier, "vs": 1.0 + 0 * time, "vr": 1.05 + 0 * time, "nb": 0.3 + 0 * time,
              "pb": 0.9 + 0 * time, "en": 1.32 + 0 * time, "vdd": 1.32 + 0 * time, "xdet.well": 1.32 + 0 * time,
              "xrel.bias": 0.9 + 0 * time, "xrel.crest_mid": 0.5 + 0 * time, "xrel.sense": 0.4 + 0 * time,
              "xrel.trough": 0.9 + 0 * time, "xrel.quiet": 1.3 + 0 * time, "xrel.far": 1.32 + 0 * time}
    levels.update(overrides or {})
    names = ["time"] + [name for name in NODES if name not in drop]
    return names, np.column_stack([time] + [levels[name] for name in names[1:]])


def write(folder, names, table):
    with open(folder / stress.WAVES, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")


def run(tmp_path, monkeypatch, capsys, **wave_options):
    setup(tmp_path, monkeypatch)
    write(tmp_path, *waves(**wave_options))
    code = stress.main(["--folder", str(tmp_path)])
    captured = capsys.readouterr()
    run.err = captured.err
    printed = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        printed[name] = float(value)
    return code, printed


def test_known_answer(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    # the crest sensor: gate BIAS 0.9 V, source RF 1.32 V + 0.6 V peak, drain 0.5 V
    assert figures["vgs_max_xcrest_v"] == pytest.approx(1.92 - 0.9, abs=2e-3)
    assert figures["vds_max_xcrest_v"] == pytest.approx(1.92 - 0.5, abs=2e-3)
    assert figures["vgd_max_xcrest_v"] == pytest.approx(0.4, abs=1e-6)
    # the signal diode from RF to VS, in both directions of the swing
    assert figures["vds_max_xsig_v"] == pytest.approx(1.92 - 1.0, abs=2e-3)
    assert figures["stress_max_v"] == pytest.approx(1.42, abs=2e-3)
    assert figures["stress_over_count"] == 0
    assert figures["stress_rating_v"] == 1.65


def test_every_device_on_a_carrier_node_and_no_other(tmp_path, monkeypatch, capsys):
    _, figures = run(tmp_path, monkeypatch, capsys)
    devices = {name[len("vds_max_"):-len("_v")] for name in figures if name.startswith("vds_max_")}
    # the bound device in series with the crest sensor comes in by the sensor's inner node, the
    # quiet pull-down by its gate on SENSE, the bias diode by BIAS; the replica diode (VR, VDD)
    # and the PB device (FAR, PB, VDD) stay out, and the capacitors carry no figure
    assert devices == {"xsig", "xsink", "xbiasdiode", "xcrest", "xcrestbound", "xtrough", "xevent", "xquiet"}
    assert figures["stress_devices"] == len(devices)


def test_a_device_past_the_rating_is_counted(tmp_path, monkeypatch, capsys):
    # SENSE dips to -0.4 V once, which puts 1.72 V across the trough sensor, and RF swings once
    # to 2.3 V, which puts 1.8 V across the crest sensor
    names, table = waves()
    column = {name: index for index, name in enumerate(names)}
    table[1000, column["xrel.sense"]] = -0.4
    table[1500, column["rf"]] = 2.3
    setup(tmp_path, monkeypatch)
    write(tmp_path, names, table)
    assert stress.main(["--folder", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vds_max_xtrough_v"]) == pytest.approx(1.72, abs=1e-6)
    assert float(figures["vds_max_xcrest_v"]) == pytest.approx(1.8, abs=1e-6)
    assert float(figures["stress_max_v"]) == pytest.approx(1.8, abs=1e-6)
    # past the rating: the trough sensor, the crest sensor and the quiet pull-down, whose gate on
    # SENSE then sits 1.7 V under its drain. The bound device (0.9 V) and the event diode, whose
    # gate and drain share SENSE (0.4 V), stay under it
    assert float(figures["vgd_max_xquiet_v"]) == pytest.approx(1.7, abs=1e-6)
    assert float(figures["vds_max_xcrestbound_v"]) == pytest.approx(0.9, abs=1e-6)
    assert figures["stress_over_count"] == "3"


def test_the_carrier_before_the_window_is_left_out(tmp_path, monkeypatch, capsys):
    names, table = waves()
    column = {name: index for index, name in enumerate(names)}
    table[10, column["rf"]] = 3.0  # at 0.955 us, before the carrier
    setup(tmp_path, monkeypatch)
    write(tmp_path, names, table)
    assert stress.main(["--folder", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["stress_max_v"]) == pytest.approx(1.42, abs=2e-3)


def test_a_node_missing_from_the_waves_fails(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, drop=("xdet.well",))
    assert code == 2 and figures == {}
    assert "xdet.well" in run.err


def test_an_inner_node_of_a_new_series_device_must_be_in_the_waves(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, drop=("xrel.crest_mid",))
    assert code == 2 and figures == {}


def test_missing_or_garbled_waves_fail(tmp_path, monkeypatch, capsys):
    setup(tmp_path, monkeypatch)
    assert stress.main(["--folder", str(tmp_path)]) == 2
    (tmp_path / stress.WAVES).write_text("time rf\n0 1.2\n1e-9 garbled\n")
    assert stress.main(["--folder", str(tmp_path)]) == 2
    names, table = waves()
    table[40, 3] = np.nan
    write(tmp_path, names, table)
    assert stress.main(["--folder", str(tmp_path)]) == 2
    names, table = waves()
    write(tmp_path, names, table[::-1])
    assert stress.main(["--folder", str(tmp_path)]) == 2
    names, table = waves()
    (tmp_path / stress.WAVES).write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in table) + "\n")
    assert stress.main(["--folder", str(tmp_path)]) == 2


def test_waves_that_start_after_the_carrier_fail(tmp_path, monkeypatch):
    names, table = waves()
    setup(tmp_path, monkeypatch)
    write(tmp_path, names, table[200:])
    assert stress.main(["--folder", str(tmp_path)]) == 2


@pytest.mark.parametrize("broken", [
    RELEASE.replace("SENSE", "EVENTS"),                                   # no SENSE node
    RELEASE.replace("xcrest CREST_MID BIAS RF RF", "xcrest CREST_MID BIAS"),  # a device with two nets
    RELEASE.replace("xfar FAR PB VDD VDD sg13_lv_pmos", "xfar FAR PB VDD VDD sg13_hv_pmos"),  # not rated here
    RELEASE.replace(".subckt ferdet_release", ".subckt ferdet_release_old"),
    RELEASE.replace("xevent", "xsig"),                                    # a name that the detector holds
])
def test_a_netlist_that_cannot_be_read_fails(tmp_path, monkeypatch, broken):
    setup(tmp_path, monkeypatch, release=broken)
    write(tmp_path, *waves())
    assert stress.main(["--folder", str(tmp_path)]) == 2


def test_a_deck_without_the_blocks_or_with_other_ports_fails(tmp_path, monkeypatch):
    for deck in (DECK.replace("ferdet_release", "ferdet_other"), DECK.replace("xdet vdd 0 rf nb vs vr", "xdet vdd 0 rf nb vs")):
        setup(tmp_path, monkeypatch, deck=deck)
        write(tmp_path, *waves())
        assert stress.main(["--folder", str(tmp_path)]) == 2


def test_the_project_netlists_give_the_carrier_devices():
    # read from the netlists, so that the test names no device of the release block
    cells = {cell: stress.read_cell(path, cell) for cell, path in stress.CELLS.items()}
    instances = stress.read_instances()
    names = {f"{instances[cell][0]}.{net.lower()}" for cell, (_, devices) in cells.items()
             for device in devices for net in device.nets}
    names |= {net for _, nets in instances.values() for net in nets}
    time = np.linspace(0, 2e-6, 50)
    nodes = stress.Nodes(instances, cells, time, {name: 0 * time for name in names})
    wanted, sensors = stress.carrier_nodes(nodes, cells)
    assert {"rf", "vs", "xrel.sense", "xrel.trough", "xrel.bias"} <= wanted
    assert not wanted & {"vdd", "0"}
    # the sensors are the release block's devices on RF or TROUGH, at least the crest and trough pair
    assert len(sensors) >= 2
    found = stress.stress(cells, nodes)
    chosen = {device.name for device, *_ in found}
    for cell, (_, devices) in cells.items():
        for device in devices:
            on = {nodes.node(cell, net) for net in device.nets} & wanted
            assert (device.name in chosen) == bool(on)
    # the detector's replica diodes sit on VR and VDD alone
    assert not any(device.nets[:3] == ("VR", "VR", "VDD") for device, *_ in found)
