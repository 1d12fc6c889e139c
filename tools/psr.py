import argparse

import numpy as np

from waveform import WaveformError, default_path, fail, read_waveform, report


def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude of the component at frequency over [start, stop], a whole number of periods."""
    grid = np.linspace(start, stop, 4000, endpoint=False)
    samples = np.interp(grid, time, values)
    phase = 2 * np.pi * frequency * grid
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return float(np.hypot(in_phase, quadrature))


def measure(time, vreg, vin, frequency, periods):
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise WaveformError(f"the run holds less than {periods} periods of the tone")
    ripple_in = tone_amplitude(time, vin, frequency, start, stop)
    ripple_out = tone_amplitude(time, vreg, frequency, start, stop)
    if ripple_in < 1e-4:
        raise WaveformError(f"no tone on VIN at {frequency:g} Hz ({ripple_in:.3g} V)")
    # Every period of the window must carry the same tone, or the run began it too late
    for period in range(periods):
        first = start + period / frequency
        each = tone_amplitude(time, vin, frequency, first, first + 1 / frequency)
        if abs(each - ripple_in) > 0.05 * ripple_in:
            raise WaveformError(f"the tone on VIN is not steady over the last {periods} periods "
                                f"({1e3 * each:.3g} mV in period {period + 1}, "
                                f"{1e3 * ripple_in:.3g} mV over all)")
    if ripple_out <= 0:
        raise WaveformError("VREG carries nothing at the tone")
    return [("psr_db", 20 * np.log10(ripple_in / ripple_out)),
            ("vin_tone_mv", 1e3 * ripple_in), ("vreg_tone_mv", 1e3 * ripple_out)]


def main():
    parser = argparse.ArgumentParser(description="Supply rejection at one tone, from a transient")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/psr.txt)")
    parser.add_argument("--frequency", type=float, default=1e6)
    parser.add_argument("--periods", type=int, default=2)
    arguments = parser.parse_args()
    try:
        path = arguments.file or default_path("psr.txt")
        waveform = read_waveform(path, ["time", "vreg", "vin"])
        figures = measure(waveform["time"], waveform["vreg"], waveform["vin"],
                          arguments.frequency, arguments.periods)
    except WaveformError as error:
        fail(str(error))
    report(figures)


if __name__ == "__main__":
    main()
