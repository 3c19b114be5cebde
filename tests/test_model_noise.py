#------------------------------------------------------------------------------
# test_model_noise.py   dline decks and the noise reduction of the model bench
#------------------------------------------------------------------------------

import glob
import os
import re
import types

import numpy as np
import pytest

from model import blocks, jitter, spice
from model.loop import ModelError
from model.spice import SpiceError

FREQ = np.logspace(3, 10, 36)


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

DECKS = sorted(glob.glob(os.path.join(spice.DECKS, "*.sp")))


@pytest.mark.parametrize("path", DECKS, ids=os.path.basename)
def test_deck_takes_the_line_whole(path):
    text = open(path).read()
    assert "spice/dline.spice" not in text
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        fields = line.split()
        if fields and fields[0][0] in "xX":
            assert fields[-1] not in ("dl_stage", "dl_bias", "dl_mux"), line
        # inner nets of a dline instance are named otherwise once it is extracted
        assert not re.search(r"\bx\w*dl\w*\.\w", line, re.IGNORECASE), line


def corner(tmp_path, vdd=1.8):
    return types.SimpleNamespace(
        vdd=vdd, folder=str(tmp_path),
        values=lambda **extra: dict({"HEADER": "h", "NETLIST": "n", "ROOT": "r",
                                     "VMID": f"{vdd / 2:.4f}"}, **extra))


def test_noise_job_plots_and_levels(tmp_path):
    isf = {"noise_vin": np.linspace(0.1, 1.7, blocks.NOISE_POINTS),
           "noise_vout": np.linspace(1.7, 0.1, blocks.NOISE_POINTS)}
    text = blocks.noise_job(corner(tmp_path), 3, 0.85, isf).text
    plots = re.findall(r"setplot (noise\d+)", text)
    assert plots == [f"noise{2 * k + 1}" for k in range(blocks.NOISE_POINTS + 4)]
    assert "wrdata stage_23.dat onoise_spectrum inoise_spectrum" in text
    lines = text.splitlines()
    first = lines.index("wrdata bias_n_sum.dat onoise_spectrum inoise_spectrum")
    assert lines[first - 6: first - 2] == ["alter vtapb dc = 1.80000", "alter vcko dc = 0.90000",
                                           "alter vtap dc = 1.80000", "alter vfb dc = 0.90000"]
    assert lines[first - 2] == "noise v(scko,sfbn) vctrl dec 5 1k 10g"
    assert "alter vtap dc = 0.00000" in text
    assert "noise v(scko,sfb) vctrl dec 5 1k 10g" in text
    assert "alter vcko dc = 0.10000" in text and "alter vtap dc = 1.70000" in text
    gains = re.findall(r"echo stage_gain (\d+) ", text)
    assert gains == [str(k) for k in range(blocks.NOISE_POINTS)]
    assert text.index("echo stage_gain 0") > text.rindex("setplot noise")
    assert text.index("echo noise_done") > text.index("echo stage_gain 23")


#------------------------------------------------------------------------------
# Noise reduction
#------------------------------------------------------------------------------

def write(path, columns):
    names = ["frequency"] + [f"c{i}" for i in range(len(columns))]
    data = np.column_stack([FREQ] + list(columns))
    np.savetxt(path, data, header=" ".join(names), comments="")


def noise_folder(tmp_path, own_n=2e-24, own_p=5e-24, bias_n=8e-12, bias_p=2e-12,
                 gain_n=3e-4, gain_p=1e-4, skip=None):
    """Run files with known parts: stage noise own_* (A^2/Hz), bias noise bias_*
    (V^2/Hz at VCTRL), and each stage's gain from VCTRL gain_* (A/V)."""
    for side, own, bias, gain in (("n", own_n, bias_n, gain_n), ("p", own_p, bias_p, gain_p)):
        total = 4 * gain ** 2 * bias + 2 * own
        write(tmp_path / f"bias_{side}_sum.dat",
              [np.full(FREQ.size, np.sqrt(total)), np.full(FREQ.size, np.sqrt(total) / (2 * gain))])
        write(tmp_path / f"bias_{side}_diff.dat", [np.full(FREQ.size, np.sqrt(2 * own))])
    log = []
    for k in range(blocks.NOISE_POINTS):
        own = 1e-24 * (1 + k) * (1 + 1e4 / FREQ)
        gain = 1e-5 * (k + 1) * (1 if k < 8 else -1)
        onoise = np.sqrt(own + gain ** 2 * (bias_p if gain > 0 else bias_n))
        write(tmp_path / f"stage_{k}.dat", [onoise, onoise / abs(gain)])
        log.append(f"stage_gain {k} {gain:.4e}")
    if skip:
        os.remove(tmp_path / skip)
    return tmp_path, "\n".join(log + ["noise_done"]) + "\n"


def noise_run(tmp_path, **parts):
    folder, log = noise_folder(tmp_path, **parts)
    return str(folder), log


def test_bias_pairs_referred_to_vctrl(tmp_path):
    noise = blocks.noise_figures(*noise_run(tmp_path))
    assert noise["bias_n_psd"] == pytest.approx(np.full(FREQ.size, 8e-12), rel=1e-6)
    assert noise["bias_p_psd"] == pytest.approx(np.full(FREQ.size, 2e-12), rel=1e-6)
    f, psd = jitter.bias_noise(noise, 0.7)
    assert psd[0] == pytest.approx(0.49 * (0.5 * (np.sqrt(8e-12) + np.sqrt(2e-12))) ** 2, rel=1e-6)


def test_bias_pairs_in_both_orders(tmp_path):
    noise = blocks.noise_figures(*noise_run(tmp_path, own_n=5e-24, own_p=2e-24, bias_n=2e-12,
                                            bias_p=8e-12, gain_n=1e-4, gain_p=3e-4))
    assert noise["bias_n_psd"][5] == pytest.approx(2e-12, rel=1e-6)
    assert noise["bias_p_psd"][5] == pytest.approx(8e-12, rel=1e-6)


def test_stage_noise_loses_its_bias_part(tmp_path):
    noise = blocks.noise_figures(*noise_run(tmp_path))
    assert noise["stage_psd"].shape == (blocks.NOISE_POINTS, FREQ.size)
    # point 6 has a positive gain (PMOS side), point 12 a negative one
    assert noise["stage_psd"][6] == pytest.approx(1e-24 * 7 * (1 + 1e4 / FREQ), rel=1e-6)
    assert noise["stage_psd"][12] == pytest.approx(1e-24 * 13 * (1 + 1e4 / FREQ), rel=1e-6)


def test_stage_gain_of_the_wrong_sign_takes_the_other_side(tmp_path):
    folder, log = noise_run(tmp_path)
    flipped = log.replace("stage_gain 12 -", "stage_gain 12 ")
    noise = blocks.noise_figures(folder, flipped)
    # the PMOS side's bias noise is the smaller here, so less is taken off
    assert noise["stage_psd"][12][0] > 1.5 * 1e-24 * 13 * (1 + 1e4 / FREQ[0])


def test_bias_larger_than_the_pair_sum_gives_no_negative_noise():
    sum_on = np.array([1.0, 1.0])
    diff_on = np.array([0.5, 1.2])
    referred = blocks.bias_referred(sum_on, np.array([2.0, 2.0]), diff_on)
    assert referred == pytest.approx([4 * 0.75, 0])


def test_gain_sign_past_a_rail_takes_the_other_side(tmp_path):
    # the NMOS side's part would be four times point 3's whole noise
    folder, log = noise_run(tmp_path)
    flipped = log.replace("stage_gain 3 4.0000e-05", "stage_gain 3 -4.0000e-05")
    noise = blocks.noise_figures(folder, flipped)
    assert noise["stage_psd"][3] == pytest.approx(1e-24 * 4 * (1 + 1e4 / FREQ), rel=1e-6)


def test_bias_part_beyond_the_stage_noise_on_both_sides_fails(tmp_path):
    # a gain of 1 mA/V at point 5 makes either side's part far above its noise
    folder, log = noise_run(tmp_path)
    onoise = np.full(FREQ.size, 1e-12)
    write(tmp_path / "stage_5.dat", [onoise, onoise / 1e-3])
    with pytest.raises(ModelError):
        blocks.noise_figures(folder, log)


@pytest.mark.parametrize("skip", ["bias_p_diff.dat", "bias_n_sum.dat", "stage_23.dat"])
def test_missing_noise_file_fails(tmp_path, skip):
    with pytest.raises(SpiceError):
        blocks.noise_figures(*noise_run(tmp_path, skip=skip))


def test_unfinished_or_garbled_noise_run_fails(tmp_path):
    folder, log = noise_folder(tmp_path)
    with pytest.raises(SpiceError):
        blocks.noise_figures(str(folder), log.replace("noise_done", "Note: no such vector"))
    with pytest.raises(SpiceError):
        blocks.noise_figures(str(folder), log.replace("stage_gain 23 -2.4000e-04\n", ""))
    with pytest.raises(SpiceError):
        blocks.noise_figures(str(folder), log.replace("stage_gain 3 4.0000e-05", "stage_gain 3 x"))
    lines = (folder / "stage_4.dat").read_text().splitlines()
    lines[3] = lines[3].split()[0] + " 1e-12 x"
    (folder / "stage_4.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError):
        blocks.noise_figures(str(folder), log)


def test_noise_on_another_grid_fails(tmp_path):
    folder, log = noise_folder(tmp_path)
    data = np.loadtxt(folder / "stage_2.dat", skiprows=1)
    data[:, 0] *= 1.1
    np.savetxt(folder / "stage_2.dat", data, header="frequency c0 c1", comments="")
    with pytest.raises(SpiceError):
        blocks.noise_figures(str(folder), log)
