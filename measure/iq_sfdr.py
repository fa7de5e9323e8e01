"""SFDR of each channel of the quadrature pair, the boost ratio of its shared
rails and the bottom-plate lead of its shared gates, from one sfdr record."""
import numpy as np

from .common import MeasureError, edges, load, record_parser, run, samples, threshold, value_at
from .sfdr import sfdr
from .track import bottom_plate_lead

COLUMNS = ("vdd", "idd", "clk", "p2", "vin_i", "vout_i", "vin_q", "vout_q", "vcm",
           "gate_track", "gate_early", "vb_track", "vb_early")
CHANNELS = ("i", "q")
RAILS = ("vb_track", "vb_early")


def channel_samples(wave, name, vout_delay, vin_delay):
    view = {"time": wave["time"], "vdd": wave["vdd"], "p2": wave["p2"],
            "vin": wave[f"vin_{name}"], "vout": wave[f"vout_{name}"]}
    return samples(view, vout_delay, vin_delay)


def boost_ratio(wave, start):
    # lowest of both rails over vdd at every end of track (clk falling) from
    # the start of the record on
    track_end = edges(wave["time"], wave["clk"], threshold(wave))[1]
    track_end = track_end[track_end >= start]
    if track_end.size == 0:
        raise MeasureError("clk does not fall inside the record")
    vdd = value_at(wave, "vdd", track_end)
    return min(np.min(value_at(wave, rail, track_end) / vdd) for rail in RAILS)


def iq_sfdr(wave, count, fundamental, vout_delay, vin_delay):
    figures = {}
    for name in CHANNELS:
        record = channel_samples(wave, name, vout_delay, vin_delay)
        channel = sfdr(wave, record, count, fundamental)
        figures[f"sfdr_{name}_db"] = channel["sfdr_db"]
        figures[f"hd3_{name}_db"] = channel["hd3_db"]
        figures["power_uw"] = channel["power_uw"]
        start = record["time"][-count]
    figures["boost_ratio"] = boost_ratio(wave, start)
    figures.update(bottom_plate_lead(wave))
    return figures


def compute(args):
    wave = load(args, COLUMNS)
    return iq_sfdr(wave, args.samples, args.bin, args.vout_delay, args.vin_delay)


def parser():
    return record_parser("iq_sfdr", "SFDR of both channels of the quadrature pair, boost ratio and bottom-plate lead",
                         64, 31)


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
