#!/usr/bin/env python3
"""psrr: VREF's response to VDDA from .ac, 10 Hz to 100 MHz, on plain
operating points in fast mode and in low power, code 16, at the corner's
temperature and supply and 5 pF unless the row sets a load. The control
pins follow VDDA, as the level shifters' outputs do. Prints the rejection at
100 kHz in each mode and the least rejection up to 10 MHz, with where it
falls."""

from oppoint import Conditions, PointError, Top, corner, figure, run
from meas.psrr import PsrrError, least_rejection, rejection_at
from meas.raw import RawError, read

AC = "ac dec 20 10 100meg"
STATES = {"fast": dict(fast=1), "lp": dict(fast=0)}


def main():
    temp, supply, cload = corner()
    top = Top("psrr")
    base = Conditions(supply, 1, 16, temp, cload)
    for tag, pins in STATES.items():
        state = base.but(**pins)
        raw = top.workdir / f"psrr_{tag}.raw"
        raw.unlink(missing_ok=True)
        top.op(state, top.settle(state),
               ["alter vdda acmag=1", AC,
                f"write {raw.name} v(vref) v(vdda)"])
        try:
            plot = read(raw, ["v(vref)", "v(vdda)"])
            f = plot.scale
            figure(f"{tag}_100k_db", rejection_at(f, plot["v(vref)"],
                                                  plot["v(vdda)"], 1e5))
            worst, where = least_rejection(f, plot["v(vref)"],
                                           plot["v(vdda)"], 1e7)
        except (RawError, PsrrError) as err:
            raise PointError(f"psrr {tag}: {err}") from None
        figure(f"{tag}_min_10m_db", worst)
        figure(f"{tag}_min_10m_mhz", where * 1e-6)
    figure("runs", top.runs)


if __name__ == "__main__":
    run(main)
