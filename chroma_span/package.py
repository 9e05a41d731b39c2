"""Small-signal figures and the kick ring-down with the integration model of grounds and supply."""

from . import run, signoff_dir, sparam
from .power import kick_response

KICK_S = 1e-9


def measure(directory, band_hz, wide_hz, centres_hz):
    figures = sparam.measure(directory, band_hz, wide_hz, centres_hz)
    kick_peak, ringing = kick_response(directory / "kick.txt", KICK_S)
    figures["ring_out_mv"] = ringing * 1e3
    figures["kick_peak_mv"] = kick_peak * 1e3
    return figures


def main(argv=None):
    def measure_from_options():
        given = sparam.parse_options("chroma_span.package", argv)
        return measure(signoff_dir(), given.band, given.wide, given.centres)

    return run("chroma_span.package", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
