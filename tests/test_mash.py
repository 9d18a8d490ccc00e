import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.mash import MODULUS, Mash, channel_fraction  # noqa: E402

CHANNELS = {5180e6: 3 << 16, 5240e6: 6 << 16, 5320e6: 10 << 16}


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mash_tb")
    image = folder / "mash_tb.vvp"
    dump = folder / "sequence.txt"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "mash_tb", "-o", str(image),
         str(ROOT / "rtl/mash.sv"), str(ROOT / "tests/mash_tb.sv")],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(image), f"+dump={dump}"], capture_output=True, text=True)
    return result, dump


def test_channel_words():
    for frequency, word in CHANNELS.items():
        assert channel_fraction(frequency) == word
    with pytest.raises(ValueError):
        channel_fraction(5180.1e6)


@pytest.mark.parametrize("fraction", [3 << 16, 6 << 16, 10 << 16, 1, 12345, 0x55555, MODULUS - 1])
@pytest.mark.parametrize("dither", [True, False])
def test_model_mean_and_range(fraction, dither):
    sequence = np.array(Mash(16, fraction, dither).run(16 + (1 << 14)))[16:]
    excess = int(sequence.sum()) * MODULUS - sequence.size * (16 * MODULUS + fraction)
    assert abs(excess) <= 4 * MODULUS + 1
    assert sequence.min() >= 13 and sequence.max() <= 20


def test_model_integer_channel_is_flat():
    assert set(Mash(16, 0, True).run(4096)) == {16}


def test_dither_changes_sequence_not_mean():
    plain = np.array(Mash(16, 3 << 16, False).run(4096))
    dithered = np.array(Mash(16, 3 << 16, True).run(4096))
    assert np.count_nonzero(plain != dithered) > 100
    assert abs(int(plain.sum()) - int(dithered.sum())) < 8


def test_testbench_passes(testbench):
    result, _ = testbench
    assert result.returncode == 0, result.stdout + result.stderr
    assert "mash_tb PASS" in result.stdout


def dumped_sequences(dump):
    sequences = {}
    for line in dump.read_text().splitlines():
        fraction, dither, modulus = (int(field) for field in line.split())
        sequences.setdefault((fraction, bool(dither)), []).append(modulus)
    return sequences


def test_rtl_matches_model_over_the_channel_list(testbench):
    _, dump = testbench
    sequences = dumped_sequences(dump)
    channels = [channel_fraction(f * 1e6) for f in range(5180, 5321, 20)]
    assert {(fraction, True) for fraction in channels} <= set(sequences)
    for (fraction, dither), rtl in sequences.items():
        assert len(rtl) == 4096
        assert rtl == Mash(16, fraction, dither).run(4096), (fraction, dither)


def test_comparison_catches_a_changed_sequence(testbench, tmp_path):
    # one modulus moved in one channel's record must fail the comparison
    _, dump = testbench
    lines = dump.read_text().splitlines()
    fraction, dither, modulus = lines[1000].split()
    lines[1000] = f"{fraction} {dither} {int(modulus) + 1}"
    changed = tmp_path / "changed.txt"
    changed.write_text("\n".join(lines) + "\n")
    sequences = dumped_sequences(changed)
    key = (int(fraction), bool(int(dither)))
    assert sequences[key] != Mash(16, key[0], key[1]).run(4096)
