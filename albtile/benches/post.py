"""Bench post-processing."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from albtile.benches import doubler, measure, render
from albtile.units import parse_value

CARRIER_TOLERANCE = 0.05
AGREEMENT = 0.05

# DAC code benches
CODES = 256
SETTLED_SHARE = 0.1
CODE_TOLERANCE = 0.05


def time_option(text):
    try:
        return parse_value(text, "s")
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def voltage_option(text):
    try:
        return parse_value(text, "V")
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def folder(option):
    """SIGNOFF_DIR when set, else --dir."""
    name = os.environ.get("SIGNOFF_DIR") or option
    if not name:
        raise measure.MeasureError("neither SIGNOFF_DIR nor --dir names the folder with the waveforms")
    path = Path(name)
    if not path.is_dir():
        raise measure.MeasureError(f"folder {path} is missing")
    return path


def tuning(directory, start, min_vpp):
    """Figures of the tuning sweep: fmin, fmax and the least vpp over the tuning range."""
    count = 0
    while (directory / f"tuning_{count}.txt").exists():
        count += 1
    if count < 2:
        raise measure.MeasureError(f"{directory} holds {count} tuning_K.txt files, at least 2 needed")
    stray = sorted(set(directory.glob("tuning_*.txt")) - {directory / f"tuning_{k}.txt" for k in range(count)})
    if stray:
        raise measure.MeasureError(f"{stray[0]} does not follow tuning_0.txt to tuning_{count - 1}.txt")

    # Measure each point
    points = []
    for number in range(count):
        path = directory / f"tuning_{number}.txt"
        t, v, control = measure.read_wrdata(path, columns=4)
        if np.ptp(control) > 1e-6:
            raise measure.MeasureError(f"{path}: vctrl is not constant during the run")
        vctrl = control[0]
        vpp = measure.peak_to_peak(t, v, start, None)
        label = f"point {number}: vctrl {vctrl:.3f} V"
        try:
            crossing = measure.zero_crossing_frequency(t, v, start, None)
            spectral = measure.fft_frequency(t, v, start, None)
        except measure.NoOscillation as error:
            print(f"{label}, {vpp:.3f} Vpp, not oscillating: {error}")
            points.append((float(vctrl), None, vpp))
            continue
        if not measure.agree(crossing, spectral, AGREEMENT):
            print(
                f"{label}, {vpp:.3f} Vpp, not oscillating: zero crossings give {crossing / 1e9:#.4g} GHz "
                f"and the spectrum {spectral / 1e9:#.4g} GHz"
            )
            points.append((float(vctrl), None, vpp))
            continue
        note = "" if vpp >= min_vpp else f", under {min_vpp:.3f} Vpp"
        print(f"{label}, {crossing / 1e9:#.4g} GHz, {vpp:.3f} Vpp{note}")
        points.append((float(vctrl), crossing, vpp))

    # Pick the range
    run = measure.longest_run(points, min_vpp)
    fmin, fmax, (low, high) = measure.tuning_range(points, min_vpp)
    print(f"range: vctrl {low:.3f} V to {high:.3f} V, {len(run)} of {len(points)} points")
    return [
        ("fmin_ghz", f"{fmin / 1e9:#.4g}", fmin),
        ("fmax_ghz", f"{fmax / 1e9:#.4g}", fmax),
        ("vpp_min_mv", f"{min(vpp for _, _, vpp in run) * 1e3:.1f}", min(vpp for _, _, vpp in run)),
    ]


def startup(directory, t_enable, t_disable, rings, tolerance=CARRIER_TOLERANCE):
    """Figures of the startup bench: worst start and stop at the I and Q outputs over the trimmed ring
    frequencies, the least and greatest steady swing at the four doubler bases, and the worst I/Q
    balance, half-carrier and third carrier harmonic of the ideal doubler on those bases. A ring that the
    trim did not bring within the tolerance is an error, because its start and stop times would stand
    for another frequency."""
    expected = {directory / f"startup_{number}.txt" for number in range(len(rings))}
    stray = sorted(set(directory.glob("startup_*.txt")) - expected)
    if stray:
        raise measure.MeasureError(f"{stray[0]} has no ring frequency among the {len(rings)} given")

    results = []
    swings = []
    models = []
    missed = []
    for number, target in enumerate(rings):
        t, out_i, out_q, base_i, base_q = measure.read_wrdata(directory / f"startup_{number}.txt", columns=8)
        for channel, output, base in (("I", out_i, base_i), ("Q", out_q, base_q)):
            result = measure.startup(t, output, t_enable, t_disable)
            swing = measure.steady_amplitude(t, base, t_enable, t_disable)
            print(
                f"ring {number} {channel}: {result.frequency / 1e9:#.4g} GHz, start {result.start * 1e12:.1f} ps, "
                f"stop {result.stop * 1e12:.1f} ps, output {result.amplitude * 1e3:.1f} mV, base {swing * 1e3:.1f} mV"
            )
            if not measure.agree(target, result.frequency, tolerance):
                missed.append(f"ring {number} {channel} runs at {result.frequency / 1e9:#.4g} GHz, "
                              f"not {target / 1e9:#.4g} GHz")
            results.append(result)
            swings.append(swing)

        # Pass the bases through the ideal doubler
        model = doubler.steady(t, base_i, base_q, t_enable, t_disable)
        print(
            f"ring {number} doubler: {model.frequency / 1e9:#.4g} GHz, balance {model.balance:.3f}, "
            f"half-carrier {model.half_carrier_dbc:.1f} dBc, third harmonic {model.h3_dbc:.1f} dBc, "
            f"carrier {model.carrier:.3f} of the tail"
        )
        models.append(model)
    if missed:
        raise measure.MeasureError("the trim missed: " + "; ".join(missed))

    start, stop, _ = measure.worst(results)
    balance, half_carrier, third = doubler.worst(models)
    return [
        ("t_start_ps", f"{start * 1e12:.1f}", start),
        ("t_stop_ps", f"{stop * 1e12:.1f}", stop),
        ("swing_min_mv", f"{min(swings) * 1e3:.1f}", min(swings)),
        ("swing_max_mv", f"{max(swings) * 1e3:.1f}", max(swings)),
        ("balance", f"{balance:.3f}", balance),
        ("half_carrier_dbc", f"{half_carrier:.1f}", half_carrier),
        ("h3_dbc", f"{third:.1f}", third),
    ]


def carrier(directory, t_enable, t_disable, rings, tolerance=CARRIER_TOLERANCE, share=measure.STEADY_SHARE):
    """Figures of the carrier benches at the doubler output: worst start and stop over the trimmed ring
    frequencies, the least steady peak-to-peak, and the worst half-carrier and third carrier harmonic of
    the output itself over whole ring periods of the steady part."""
    expected = {directory / f"startup_{number}.txt" for number in range(len(rings))}
    stray = sorted(set(directory.glob("startup_*.txt")) - expected)
    if stray:
        raise measure.MeasureError(f"{stray[0]} has no ring frequency among the {len(rings)} given")

    results, spectra, missed = [], [], []
    begin = t_disable - share * (t_disable - t_enable)
    for number, target in enumerate(rings):
        t, output, base_i, base_q, _, _ = measure.read_wrdata(directory / f"startup_{number}.txt", columns=10)
        result = measure.startup(t, output, t_enable, t_disable, share)
        ring = doubler.drive_frequency(t, base_i, base_q, begin, t_disable)
        found = doubler.spectrum(t, output, begin, t_disable, ring)
        swing_i = measure.steady_amplitude(t, base_i, t_enable, t_disable, share)
        swing_q = measure.steady_amplitude(t, base_q, t_enable, t_disable, share)
        print(
            f"carrier {number}: {result.frequency / 1e9:#.4g} GHz, start {result.start * 1e12:.1f} ps, "
            f"stop {result.stop * 1e12:.1f} ps, output {result.amplitude * 1e3:.1f} mV, half-carrier "
            f"{found.half_carrier_dbc:.1f} dBc, third harmonic {found.h3_dbc:.1f} dBc, bases {swing_i * 1e3:.1f} "
            f"and {swing_q * 1e3:.1f} mV"
        )
        if not measure.agree(2 * target, result.frequency, tolerance):
            missed.append(f"carrier {number} runs at {result.frequency / 1e9:#.4g} GHz, not {2 * target / 1e9:#.4g} GHz")
        results.append(result)
        spectra.append(found)
    if missed:
        raise measure.MeasureError("the trim missed: " + "; ".join(missed))

    start, stop, vpp = measure.worst(results)
    half_carrier = max(found.half_carrier_dbc for found in spectra)
    third = max(found.h3_dbc for found in spectra)
    return [
        ("t_start_ps", f"{start * 1e12:.1f}", start),
        ("t_stop_ps", f"{stop * 1e12:.1f}", stop),
        ("vpp_min_mv", f"{vpp * 1e3:.1f}", vpp),
        ("half_carrier_dbc", f"{half_carrier:.1f}", half_carrier),
        ("h3_dbc", f"{third:.1f}", third),
    ]


def codes(directory):
    """Figures of the DC sweep over every code in dac_codes.txt: monotonicity, least step, DNL and full scale."""
    path = directory / "dac_codes.txt"
    result = measure.linearity(measure.read_codes(path, CODES))
    print(f"{path.name}: {CODES} codes, full scale {result.full_scale * 1e3:.4f} mA, LSB {result.lsb * 1e6:.4f} uA")
    print(f"least step: code {result.min_step_code - 1} to {result.min_step_code}, {result.min_step_lsb:.4f} LSB")
    print(f"worst step: code {result.dnl_code - 1} to {result.dnl_code}, DNL {result.dnl_lsb:.4f} LSB")
    return [
        ("monotonic", str(int(result.monotonic)), float(result.monotonic)),
        ("min_step_lsb", f"{result.min_step_lsb:.4f}", result.min_step_lsb),
        ("dnl_lsb", f"{result.dnl_lsb:.4f}", result.dnl_lsb),
        ("dnl_code", str(result.dnl_code), float(result.dnl_code)),
        ("full_scale_ma", f"{result.full_scale * 1e3:.4f}", result.full_scale * 1e3),
    ]


def carries(directory):
    """Figures of the DC runs on both sides of every carry into bits 4 to 7 in dac_carries.txt: monotonicity,
    least carry step and its upper code."""
    codes = render.CARRIES["codes"]
    path = directory / "dac_carries.txt"
    result = measure.carry_steps(codes, measure.read_carries(path, codes))
    print(f"{path.name}: {len(codes)} codes, full scale {result.full_scale * 1e3:.4f} mA, "
          f"LSB {result.lsb * 1e6:.4f} uA")
    for code, step in result.steps.items():
        print(f"carry {code - 1} to {code}: {step:.4f} LSB")
    print(f"least carry: code {result.min_step_code - 1} to {result.min_step_code}, {result.min_step_lsb:.4f} LSB")
    return [
        ("monotonic", str(int(result.monotonic)), float(result.monotonic)),
        ("min_step_lsb", f"{result.min_step_lsb:.4f}", result.min_step_lsb),
        ("min_step_code", str(result.min_step_code), float(result.min_step_code)),
    ]


def staircase(directory, count, share=SETTLED_SHARE):
    """Figures of the staircase: each step's settled level, the mean over its last share, against its DC
    value in dac_staircase_steps.txt, and the largest difference in percent of the DC value."""
    steps = measure.read_steps(directory / "dac_staircase_steps.txt", count)
    t, tail, code = measure.read_wrdata(directory / "dac_staircase.txt", columns=4)

    # Settle each step at the code that the deck put there
    settled = []
    for step in steps:
        # Leave out the window's end, where the next edge starts
        _, carried = measure.clip(t, code, step.stop - share * (step.stop - step.start), step.stop)
        carried = carried[:-1]
        if np.max(np.abs(carried - step.code)) > CODE_TOLERANCE:
            raise measure.MeasureError(f"step {step.number} should hold code {step.code}, but its bits carry "
                                       f"{np.min(carried):.3f} to {np.max(carried):.3f}")
        level = measure.settled_level(t, tail, step.start, step.stop, share)
        settled.append(level)
        print(f"step {step.number}: code {step.code}, settled {level * 1e3:.4f} mA, DC {step.dc * 1e3:.4f} mA, "
              f"{(level - step.dc) / step.dc * 100:+.3f} %")

    error, worst = measure.step_error(settled, [step.dc for step in steps])
    print(f"worst step: {steps[worst].number}, code {steps[worst].code}")
    return [
        ("step_error_pct", f"{error:.3f}", error),
        ("step_error_step", str(steps[worst].number), float(steps[worst].number)),
    ]


def step_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"at least one step is needed, not {text!r}")
    return value


def ring_list(text):
    try:
        values = [parse_value(part, "Hz") for part in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if not values or min(values) <= 0:
        raise argparse.ArgumentTypeError(f"positive ring frequencies are needed, not {text!r}")
    return values


def share_option(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"a tolerance lies between 0 and 1, not {text!r}")
    return value


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="folder with the waveforms when SIGNOFF_DIR is not set")
    top = argparse.ArgumentParser(prog="python3 -m albtile.benches.post", description="Figures from bench waveforms.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    sweep = benches.add_parser("tuning", parents=[common], help="tuning range from tuning_K.txt")
    sweep.add_argument("--from", dest="start", type=time_option, default=1.5e-9, help="start of the measuring window")
    sweep.add_argument("--min-vpp", type=voltage_option, default=0.1, help="least swing of an oscillating point")

    pulse = benches.add_parser("startup", parents=[common], help="start and stop times from startup_K.txt")
    pulse.add_argument("--enable", type=time_option, required=True, help="en rising edge at 50 %%")
    pulse.add_argument("--disable", type=time_option, required=True, help="en falling edge at 50 %%")
    pulse.add_argument("--rings", type=ring_list, required=True, help="trim targets, comma separated, in file order")
    pulse.add_argument("--tolerance", type=share_option, default=CARRIER_TOLERANCE, help="share by which a trim may miss")

    output = benches.add_parser("carrier", parents=[common], help="carrier figures from startup_K.txt")
    output.add_argument("--enable", type=time_option, required=True, help="en rising edge at 50 %%")
    output.add_argument("--disable", type=time_option, required=True, help="en falling edge at 50 %%")
    output.add_argument("--rings", type=ring_list, required=True, help="trim targets, comma separated, in file order")
    output.add_argument("--tolerance", type=share_option, default=CARRIER_TOLERANCE, help="share by which a trim may miss")

    benches.add_parser("codes", parents=[common], help="DAC linearity from dac_codes.txt")
    benches.add_parser("carries", parents=[common], help="DAC carry steps from dac_carries.txt")
    stairs = benches.add_parser("staircase", parents=[common], help="DAC staircase settling from dac_staircase.txt")
    stairs.add_argument("--steps", type=step_count, required=True, help="number of steps that the deck runs")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        directory = folder(args.dir)
        if args.bench == "tuning":
            figures = tuning(directory, args.start, args.min_vpp)
        elif args.bench == "codes":
            figures = codes(directory)
        elif args.bench == "carries":
            figures = carries(directory)
        elif args.bench == "staircase":
            figures = staircase(directory, args.steps)
        elif args.bench == "carrier":
            figures = carrier(directory, args.enable, args.disable, args.rings, args.tolerance)
        else:
            figures = startup(directory, args.enable, args.disable, args.rings, args.tolerance)
        for name, _, value in figures:
            if not math.isfinite(value):
                raise measure.MeasureError(f"{name} is not finite: {value}")
    except measure.MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1

    # Print the figures last, once every check has run
    for name, text, _ in figures:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
