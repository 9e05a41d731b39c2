from pathlib import Path

import numpy as np
import pytest

from chroma_span import evm, ofdm


def spectrum(lower_db, upper_db):
    def region(name, margin):
        return ofdm.Region(name=name, peak_dbm_per_mhz=-45.0, peak_hz=4e9, margin_db=margin, margin_hz=3e9)

    return ofdm.Spectrum(
        frequency_hz=np.zeros(0), in_slot_dbm_per_mhz=np.zeros(0),
        group=region("group", 0.5), lower=region("lower", lower_db), upper=region("upper", upper_db),
    )


@pytest.fixture
def plotted(tmp_path, monkeypatch):
    """Runs evm.main on corners of given neighbour margins and returns the corner of the spectrum plot."""
    def run(margins):
        def corner_result(path, group):
            corner = Path(path).stem
            lower, upper = margins[corner]
            output = spectrum(lower, upper)
            header = [
                "Fitted by the model bench of `signoff sim signoff/driver.toml` on the extracted netlist of core,",
                f"with netlist/ and layout/ at commit 0000000, in build/model/spec/model/{corner}.",
            ]
            return evm.CornerResult(corner, header, [], None, ofdm.Margins(output=output, input=spectrum(20.0, 20.0)))

        drawn = []
        monkeypatch.setattr(evm, "run_corner", corner_result)
        monkeypatch.setattr(evm, "evm_plot", lambda results, output, group, kind: None)
        monkeypatch.setattr(evm, "spectrum_plot", lambda result, output, group: drawn.append(result.corner))
        monkeypatch.setattr(evm, "document", lambda groups: [])
        status = evm.main([str(tmp_path / "evm.md"), str(tmp_path), "--group", "1", str(tmp_path)])
        assert status == 0
        assert len(drawn) == 1
        return drawn[0]

    return run


@pytest.mark.parametrize("order", ["tt worst", "ff_hot worst"])
def test_spectrum_plot_takes_the_least_margin(plotted, order):
    margins = {corner: (6.0, 7.0) for corner in evm.CORNERS}
    worst, other = ("tt", "ff_hot") if order == "tt worst" else ("ff_hot", "tt")
    margins[worst] = (2.0, 3.0)
    margins[other] = (4.0, 5.0)
    assert plotted(margins) == worst


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_spectrum_plot_reads_both_neighbours(plotted, side):
    # ss_cold's least margin is on one side only, below every other corner's
    margins = {corner: (4.0, 4.0) for corner in evm.CORNERS}
    margins["ss_cold"] = (1.0, 9.0) if side == "lower" else (9.0, 1.0)
    assert plotted(margins) == "ss_cold"
