#!/usr/bin/env python3
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
STAMP = "Written by tests/cases/make_cases.py"

TONE_HZ = 60e9
TONE_AMPLITUDE = 0.35
TONE_PHASE = 0.6
TONE_OFFSET = 1.2


def asymmetric_s(frequencies):
    """A transistor-like 2-port whose input and output differ, so mu and mu' differ."""
    ratio = frequencies / 60e9
    s11 = 0.7 * np.exp(-1j * 1.2 * ratio)
    s22 = 0.35 * np.exp(-1j * 0.8 * ratio)
    s21 = 2.5 / (1 + 0.5j * ratio) * np.exp(1j * (np.pi - 0.9 * ratio))
    s12 = 0.06 * ratio / (1 + 0.3 * ratio) * np.exp(1j * 0.4 * ratio)
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def touchstone(frequencies, s):
    rows = [f"! {STAMP}", "# Hz S RI R 50"]
    for frequency, matrix in zip(frequencies, s):
        # Touchstone orders a 2-port row as S11 S21 S12 S22
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]] if matrix.size == 4 else [matrix[0, 0]]
        rows.append(f"{frequency:.6e} " + " ".join(f"{value.real:.9f} {value.imag:.9f}" for value in values))
    return "\n".join(rows) + "\n"


def tone_record():
    """Three periods of the tone on a non-uniform grid, with a collector column."""
    generator = np.random.default_rng(7)
    period = 1 / TONE_HZ
    steps = generator.uniform(0.5, 1.5, 150)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time *= 3 * period / time[-1]
    output = TONE_OFFSET + TONE_AMPLITUDE * np.cos(2 * np.pi * TONE_HZ * time + TONE_PHASE)
    collector = 1.2 + 0.25 * np.cos(2 * np.pi * TONE_HZ * time)
    return time, output, collector


def wrdata(columns, names):
    rows = [f"* {STAMP}", " " + "".join(f"{name:<18}" for name in names)]
    for values in zip(*columns):
        rows.append(" " + "".join(f"{value: .10e}    " for value in values))
    return "\n".join(rows) + "\n"


def main():
    frequencies = np.linspace(1e9, 120e9, 120)
    (HERE / "asymmetric.s2p").write_text(touchstone(frequencies, asymmetric_s(frequencies)))

    garbled = touchstone(frequencies[:6], asymmetric_s(frequencies[:6])).split("\n")
    garbled[4] = " ".join(garbled[4].split()[:6])
    (HERE / "garbled.s2p").write_text("\n".join(garbled))

    one_port = asymmetric_s(frequencies)[:, :1, :1]
    (HERE / "one_port.s1p").write_text(touchstone(frequencies, one_port))

    time, output, collector = tone_record()
    names = ["time", "v(rfout)", "v(xdut.c4)"]
    (HERE / "record.txt").write_text(wrdata([time, output, collector], names))

    lines = wrdata([time[:20], output[:20], collector[:20]], names).split("\n")
    lines[10] = " ".join(lines[10].split()[:2])
    (HERE / "record_short_row.txt").write_text("\n".join(lines))

    output_nan = output[:20].copy()
    output_nan[12] = np.nan
    (HERE / "record_nan.txt").write_text(wrdata([time[:20], output_nan, collector[:20]], names))


if __name__ == "__main__":
    main()
