#!/usr/bin/env python3

import argparse
import math
import re
import sys

import numpy as np

CODE_LINE = re.compile(r"-?[0-9]+")


# INPUT

def read_codes(path, bits):
    with open(path, encoding="ascii", errors="replace") as stream:
        lines = stream.read().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty record")

    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not CODE_LINE.fullmatch(text):
            raise ValueError(f"{path}:{number}: not an integer code: {line!r}")
        codes.append(int(text))
    return check_range(np.array(codes, dtype=np.int64), bits)


def check_range(codes, bits):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("empty record")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be integers")
    outside = np.flatnonzero((codes < 0) | (codes >= 2**bits))
    if outside.size:
        raise ValueError(f"code {codes[outside[0]]} at sample {outside[0]} is outside 0..{2**bits - 1}")
    return codes


def worst(values):
    return float(np.max(np.abs(values)))


# SNDR

def spectrum(codes, samples, cycles, bits):
    codes = check_range(codes, bits)
    if codes.size != samples:
        raise ValueError(f"record holds {codes.size} codes, expected {samples}")
    if not 0 < cycles < samples / 2:
        raise ValueError(f"cycles {cycles} must lie between 0 and samples/2 = {samples / 2:g}")
    if math.gcd(samples, cycles) != 1:
        raise ValueError(f"cycles {cycles} and samples {samples} are not coprime")

    # amplitude of each bin in LSB, up to Nyquist, with bin 0 the mean code
    amplitude = 2 * np.abs(np.fft.rfft(codes.astype(float))) / samples
    amplitude[0] /= 2
    return amplitude


def sndr(codes, samples, cycles, bits=10):
    amplitude = spectrum(codes, samples, cycles, bits)
    power = amplitude[1:samples // 2 + 1] ** 2
    signal = power[cycles - 1]
    noise = power.sum() - signal
    if noise <= 0:
        raise ValueError("record has no noise or distortion to measure")

    sndr_db = 10 * np.log10(signal / noise)
    return {
        "sndr_db": float(sndr_db),
        "enob_bits": float((sndr_db - 1.76) / 6.02),
        "signal_dbfs": float(20 * np.log10(amplitude[cycles] / 2 ** (bits - 1))),
    }


# LINEARITY

def linearity(codes, bits=10, min_hits=16):
    codes = check_range(codes, bits)
    hits = np.bincount(codes, minlength=2**bits)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError(f"ramp does not reach both end codes (0: {hits[0]} hits, {2**bits - 1}: {hits[-1]} hits)")

    inner = hits[1:-1]
    mean_hits = inner.mean()
    if mean_hits < min_hits:
        raise ValueError(f"mean hits per inner code {mean_hits:.2f} is under {min_hits}")

    dnl = inner / mean_hits - 1

    # INL at the upper transition of each code, the line through the first and last inner transitions removed
    running = np.cumsum(dnl)
    inl = running - running[-1] * np.arange(1, inner.size + 1) / inner.size

    figures = {
        "dnl_lsb": worst(dnl),
        "inl_lsb": worst(inl),
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "inl_max_lsb": float(inl.max()),
        "inl_min_lsb": float(inl.min()),
        "missing_codes": int(np.count_nonzero(inner == 0)),
        "mean_hits": float(mean_hits),
    }
    return figures, dnl, inl


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def run_sndr(args):
    codes = read_codes(args.file, args.bits)
    figures = sndr(codes, args.samples, args.cycles, args.bits)
    if args.spectrum:
        amplitude = spectrum(codes, args.samples, args.cycles, args.bits)
        dbfs = 20 * np.log10(np.maximum(amplitude / 2 ** (args.bits - 1), 1e-20))
        bins = np.arange(amplitude.size)
        table = np.column_stack([bins, bins / args.samples, dbfs])
        np.savetxt(args.spectrum, table, fmt=["%d", "%.6f", "%.3f"], delimiter=",",
                   header="bin,frequency_fraction,dbfs", comments="")
    print_figures(figures)


def run_linearity(args):
    codes = read_codes(args.file, args.bits)
    figures, dnl, inl = linearity(codes, args.bits, args.min_hits)
    if args.profile:
        table = np.column_stack([np.arange(1, dnl.size + 1), dnl, inl])
        np.savetxt(args.profile, table, fmt=["%d", "%.5f", "%.5f"], delimiter=",",
                   header="code,dnl_lsb,inl_lsb", comments="")
    print_figures(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, DNL and INL of ADC code records")
    commands = parser.add_subparsers(dest="command", required=True)

    tone = commands.add_parser("sndr", help="SNDR of a coherent sine record, no window")
    tone.add_argument("file")
    tone.add_argument("--samples", type=int, required=True)
    tone.add_argument("--cycles", type=int, required=True)
    tone.add_argument("--bits", type=int, default=10)
    tone.add_argument("--spectrum", metavar="OUT.csv")
    tone.set_defaults(run=run_sndr)

    ramp = commands.add_parser("linearity", help="DNL and INL of a code-density ramp")
    ramp.add_argument("file")
    ramp.add_argument("--bits", type=int, default=10)
    ramp.add_argument("--min-hits", type=float, default=16)
    ramp.add_argument("--profile", metavar="OUT.csv")
    ramp.set_defaults(run=run_linearity)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError) as error:
        print(f"adc_metrics: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
