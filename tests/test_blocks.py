import pathlib

import numpy as np
import pytest

from bench import blocks, decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQUENCY = np.geomspace(1e3, 1e10, 29)
WHITE = np.full_like(FREQUENCY, 1e-16)
FLICKER = 1e-12 / FREQUENCY
SHOT = 1e-28 / FREQUENCY ** 2

# per-device sources of a synthetic summary (V2/Hz), with a quarter of the white noise in the
# network: its switch, its capacitor, a switch of the flat int1 and the trim dac
SUMMARY = {
    "n.xcore.xm1.nsg13_lv_pmos": {"idid": 1.2 * WHITE, "flicker": FLICKER, "igs": SHOT},
    "n.xcmfb.xs3p.xn.nsg13_lv_nmos": {"idid": 0.3 * WHITE},
    "n.xbias.xr1.nr1": {"body thermal noise": 0.1 * WHITE, "body 1/f noise": 0.0 * WHITE},
    "n.xdut.xmerged4.nsg13_lv_pmos": {"idid": 0.9 * WHITE, "flicker": 0.5 * FLICKER},
    "n.xnet.xmasnp.nsg13_lv_nmos": {"idid": 0.4 * WHITE, "ididedge": 0.05 * WHITE, "igd": SHOT},
    "r.xnet.xsv1p.r1": {"thermal": 0.05 * WHITE, "1overf": 0.0 * WHITE},
    "n.xdut.xmerged0.nsg13_lv_nmos": {"idid": 0.2 * WHITE},
    "n.xdac.xlevel0.xmnhigh.nsg13_lv_nmos": {"idid": 0.1 * WHITE},
    "n.xdut.xmerged7.nsg13_lv_pmos": {"idid": 0.0 * WHITE},
}
NETWORK = 0.8 * WHITE


def write_raw(path, summary, total=None):
    """A binary raw file of a noise summary as ngspice writes it, two flicker vectors a transistor."""
    names, columns = ["frequency"], [FREQUENCY]
    spectrum = sum(sum(sources.values()) for sources in summary.values())
    names += ["inoise_spectrum", "onoise_spectrum"]
    columns += [np.sqrt(spectrum), np.sqrt(spectrum if total is None else total)]
    for device, sources in summary.items():
        names.append(f"onoise_{device}")
        columns.append(np.sqrt(sum(sources.values())))
        for source, density in sources.items():
            halves = 2 if source == "flicker" else 1
            for _ in range(halves):
                names.append(f"onoise_{device}_{source}")
                columns.append(np.sqrt(density / halves))
    header = ["Title: summary", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


@pytest.fixture
def drawn():
    return blocks.drawn_parts(CASES / "drawn_int1.spice")


def test_drawn_devices_take_the_part_of_their_schematic_device(drawn):
    assert drawn == {"xmerged0": "network", "xmerged1": "network", "xmerged2": "network", "xmerged3": "ota",
                     "xmerged4": "ota", "xmerged5": "ota", "xmerged6": "ota", "xmerged7": "shorted",
                     "xmerged8": "shorted"}


def test_network_share_of_a_summary(tmp_path, drawn):
    spectrum = blocks.noise_parts(write_raw(tmp_path / "summary.raw", SUMMARY), drawn)
    assert spectrum["network"] == pytest.approx(NETWORK, rel=1e-12)
    assert spectrum["network"] / spectrum["density"] == pytest.approx(
        0.8 * WHITE / (3.3 * WHITE + 1.5 * FLICKER + 2 * SHOT), rel=1e-12)
    assert spectrum["flicker"] == pytest.approx(1.5 * FLICKER, rel=1e-12)
    assert spectrum["gate"] == pytest.approx(2 * SHOT, rel=1e-12)
    assert spectrum["frequency"] == pytest.approx(FREQUENCY)


def test_source_of_no_part_fails(tmp_path, drawn):
    summary = dict(SUMMARY, rlp={"thermal": WHITE, "1overf": 0.0 * WHITE})
    with pytest.raises(decks.SimulationError, match="rlp is of neither the OTA nor the network"):
        blocks.noise_parts(write_raw(tmp_path / "summary.raw", summary), drawn)
    summary = dict(SUMMARY, **{"n.xdut.xmerged99.nsg13_lv_nmos": {"idid": WHITE}})
    with pytest.raises(decks.SimulationError, match="no device xmerged99 in the drawn int1"):
        blocks.noise_parts(write_raw(tmp_path / "summary.raw", summary), drawn)


def test_noisy_shorted_dummy_fails(tmp_path, drawn):
    summary = dict(SUMMARY, **{"n.xdut.xmerged7.nsg13_lv_pmos": {"idid": WHITE}})
    with pytest.raises(decks.SimulationError, match="shorted dummy"):
        blocks.noise_parts(write_raw(tmp_path / "summary.raw", summary), drawn)


def test_sources_that_miss_the_total_fail(tmp_path, drawn):
    path = write_raw(tmp_path / "summary.raw", SUMMARY, total=4 * WHITE)
    with pytest.raises(decks.SimulationError, match="do not add up"):
        blocks.noise_parts(path, drawn)


def test_drawn_device_without_a_schematic_device_fails(tmp_path):
    # an extracted switch between the summing node and the output, which the schematic lacks
    netlist = (CASES / "drawn_int1.spice").read_text().replace(
        ".ends int1", "Xmerged9 sp p2 v1p vss sg13_lv_nmos w=4.8e-06 l=1e-06 ng=3\n.ends int1")
    path = tmp_path / "int1.spice"
    path.write_text(netlist)
    with pytest.raises(decks.SimulationError, match="xmerged9 .* matches 0 parts"):
        blocks.drawn_parts(path)


def test_hierarchical_int1_needs_no_table():
    assert blocks.drawn_parts(ROOT / "ip" / "int1.spice") == {}
    assert blocks.device_part("n.xdut.xnet.xminp.nsg13_lv_nmos", {}) == "network"
    assert blocks.device_part("n.xdut.xota.xcore.xm1.nsg13_lv_pmos", {}) == "ota"
