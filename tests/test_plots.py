# ============================================================================
# test_plots.py   supply rejection curves for the datasheet plot
# ============================================================================

import numpy
import pytest

from roastrip import plots, rawfile


def write_sweep(folder, frequency, eout, printed):
    values = numpy.zeros((len(frequency), 2, 2))
    values[:, 0, 0] = frequency
    values[:, 1, 0] = numpy.real(eout)
    values[:, 1, 1] = numpy.imag(eout)
    header = ("Title: psrr\nPlotname: AC Analysis\nFlags: complex\n"
              f"No. Variables: 2\nNo. Points: {len(frequency)}\n"
              "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(eout)\tvoltage\nBinary:\n")
    (folder / "psrr.raw").write_bytes(header.encode() + values.astype("<f8").tobytes())
    (folder / "run.log").write_text(f"No. of Data Rows : {len(frequency)}\neout_supply_v_per_v = {printed:.10e}\n")


# One pole at 1 kHz over a zero at DC, gain 2 at the top: 1 V/V at 1 kHz.
FREQUENCY = numpy.logspace(2, 7, 201)
EOUT = 2 * (1j * FREQUENCY / 1e3) / (1 + 1j * FREQUENCY / 1e3)


def test_the_curve_is_the_magnitude_of_the_sweep(tmp_path):
    write_sweep(tmp_path, FREQUENCY, EOUT, 2.0)
    frequency, gain = plots.psrr_curve(tmp_path)
    assert frequency[0] == pytest.approx(100)
    assert gain[numpy.argmin(numpy.abs(frequency - 1e3))] == pytest.approx(2 / numpy.sqrt(2), rel=1e-3)
    assert gain[-1] == pytest.approx(2, rel=1e-6)


def test_a_curve_that_disagrees_with_the_printed_peak_fails(tmp_path):
    write_sweep(tmp_path, FREQUENCY, EOUT, 1.0)
    with pytest.raises(plots.PlotsError, match="printed"):
        plots.psrr_curve(tmp_path)


def test_a_falling_sweep_fails(tmp_path):
    write_sweep(tmp_path, FREQUENCY[::-1], EOUT[::-1], 2.0)
    with pytest.raises(plots.PlotsError, match="rising"):
        plots.psrr_curve(tmp_path)


def test_a_run_without_its_peak_fails(tmp_path):
    write_sweep(tmp_path, FREQUENCY, EOUT, 2.0)
    (tmp_path / "run.log").write_text("Error: no such vector v(eout)\n")
    with pytest.raises(plots.PlotsError, match="eout_supply_v_per_v"):
        plots.psrr_curve(tmp_path)


def test_a_cut_raw_file_fails(tmp_path):
    write_sweep(tmp_path, FREQUENCY, EOUT, 2.0)
    (tmp_path / "psrr.raw").write_bytes((tmp_path / "psrr.raw").read_bytes()[:-100])
    with pytest.raises(rawfile.RawFileError, match="cut short"):
        plots.psrr_curve(tmp_path)
