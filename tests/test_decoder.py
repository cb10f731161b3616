"""Decoder core on Icarus, through its d_cosim wrapper."""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / 'rtl' / 'gt_decoder_cosim.sv', ROOT / 'rtl' / 'gt_decoder.sv']
MASK = (1 << 64) - 1

BENCH = """\
`timescale 1ns/1ps
module decoder_bench;
    logic [127:0] vectors [0:COUNT-1];
    logic [63:0]  start_word, stop_word;
    logic [6:0]   result;
    integer       out, index;

    gt_decoder_cosim dut (
        .start_low (start_word[31:0]),
        .start_high(start_word[63:32]),
        .stop_low  (stop_word[31:0]),
        .stop_high (stop_word[63:32]),
        .result    (result)
    );

    initial begin
        $readmemh("vectors.hex", vectors);
        out = $fopen("results.txt", "w");
        for (index = 0; index < COUNT; index = index + 1) begin
            {stop_word, start_word} = vectors[index];
            #1;
            $fwrite(out, "%b %0d\\n", result[6], result[5:0]);
        end
        $fclose(out);
        $finish;
    end
endmodule
"""


def word(front, zeros=32):
    """Sampled word whose last risen node is front: zeros below it, ones above."""
    value = MASK
    for k in range(zeros):
        value &= ~(1 << ((front - k) % 64))
    return value


def flip(value, bit):
    return value ^ (1 << (bit % 64))


def bit(value, index):
    return (value >> (index % 64)) & 1


def lone(value, index):
    """True when bit index differs from both neighbours."""
    return bit(value, index - 1) == bit(value, index + 1) != bit(value, index)


def run(tmp_path, pairs):
    (tmp_path / 'bench.sv').write_text(BENCH.replace('COUNT', str(len(pairs))))
    (tmp_path / 'vectors.hex').write_text(
        ''.join(f'{(stop << 64) | start:032x}\n' for start, stop in pairs))
    build = subprocess.run(['iverilog', '-g2012', '-o', 'bench.vvp', '-s', 'decoder_bench',
                            'bench.sv'] + [str(s) for s in SOURCES],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    sim = subprocess.run(['vvp', '-n', 'bench.vvp'], cwd=tmp_path, capture_output=True, text=True)
    assert sim.returncode == 0, sim.stderr
    results = []
    for line in (tmp_path / 'results.txt').read_text().splitlines():
        error, code = line.split()
        assert error in ('0', '1'), line
        results.append((int(error), int(code)))
    assert len(results) == len(pairs)
    return results


def test_clean_words(tmp_path):
    pairs, expected = [], []
    for start in range(64):
        for stop in range(0, 64, 3):
            pairs.append((word(start, 30 + start % 5), word(stop, 34 - stop % 5)))
            expected.append((0, (stop - start) % 64))
    assert run(tmp_path, pairs) == expected


def test_wrap_around(tmp_path):
    pairs = [(word(60), word(3)), (word(3), word(60)), (word(63), word(0)), (word(0), word(63)),
             (word(31), word(31))]
    assert run(tmp_path, pairs) == [(0, 7), (0, 57), (0, 1), (0, 63), (0, 0)]


@pytest.mark.parametrize('side', ['start', 'stop'])
def test_bubble_near_front(tmp_path, side):
    pairs, ideal = [], []
    for front in (0, 1, 17, 40, 62, 63):
        for offset in range(-3, 5):
            bubbled = flip(word(front), front + offset)
            if not any(lone(bubbled, front + offset + k) for k in (-1, 0, 1)):
                continue
            other = word(20)
            if side == 'start':
                pairs.append((bubbled, other))
                ideal.append((20 - front) % 64)
            else:
                pairs.append((other, bubbled))
                ideal.append((front - 20) % 64)
    assert len(pairs) >= 30
    for (error, code), target in zip(run(tmp_path, pairs), ideal):
        assert error == 0
        shift = (code - target + 32) % 64 - 32
        assert abs(shift) <= 1


def test_bubble_far_from_front(tmp_path):
    # lone bits inside either run are filtered out entirely
    pairs = [(flip(word(10), 0), word(50)), (word(10), flip(word(50), 60)),
             (flip(word(10), 30), flip(word(50), 5))]
    assert run(tmp_path, pairs) == [(0, 40), (0, 40), (0, 40)]


def test_error_words(tmp_path):
    two_fronts = int('0000ffff' * 2, 16)
    alternating = int('55' * 8, 16)
    single_one = 1 << 17
    pairs = [(MASK, word(5)), (word(5), MASK), (0, word(5)), (word(5), 0),
             (two_fronts, word(5)), (word(5), two_fronts), (alternating, word(5)),
             (single_one, word(5))]
    assert [error for error, _ in run(tmp_path, pairs)] == [1] * len(pairs)
