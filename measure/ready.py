from .common import MeasureError, command_parser, edges, load, run, threshold
from .wakeup import ready_timing


def ready_sample(wave):
    # the bench releases pd once, so the earliest and latest counts are one
    releases = edges(wave["time"], wave["pd"], threshold(wave))[1]
    if releases.size != 1:
        raise MeasureError(f"pd is released {releases.size} times, the bench releases it once")
    timing = ready_timing(wave)
    return {"ready_sample": timing["ready_sample_max"], "ready_lead_ns": timing["ready_lead_ns"]}


def compute(args):
    return ready_sample(load(args, ("vdd", "pd", "clk", "p2", "gate_track", "ready")))


def parser():
    return command_parser("ready", "sample after a power-down release at which ready rises", sampling=False)


def main(argv=None):
    run(compute, parser(), argv)


if __name__ == "__main__":
    main()
