"""Reference step figures"""

import os

from homstack import loop, measure, post

# the deck's edges and the windows read around them
T_UP, T_DOWN, T_END = 20e-9, 220e-9, 420e-9
WINDOW = 10e-9
NODES = ["v(xpa.vbs)", "v(xpa.xbias.t)", "v(xpa.nr)", "v(xpa.xbias.p)", "v(xpa.in)", "v(xpa.vg2)",
         "v(xpa.vbd)", "v(iref)"]
OP_TOLERANCE = 1e-4


def start_lines(t, data, operating, edge=None):
    """Each bias node at the operating point, at the transient's start and, given an edge, over
    the window before it, in mV; fails if any lies more than OP_TOLERANCE off the operating point."""
    heading = "operating point / transient start" + (" / before the edge" if edge is not None else "")
    lines = [f"bias nodes, {heading}, mV:"]
    worst = 0.0
    for node in NODES:
        point = float(operating[node][0])
        readings = [float(data[node][0])]
        if edge is not None:
            readings.append(measure.window_mean(t, data[node], edge, 4, 1 / (WINDOW / 4)))
        worst = max([worst] + [abs(reading - point) for reading in readings])
        lines.append(f"  {node[2:-1]} {point * 1e3:.3f} / " + " / ".join(f"{reading * 1e3:.3f}" for reading in readings))
    if worst > OP_TOLERANCE:
        where = "leaves the operating point by" if edge is not None else "starts"
        tail = " before the edge" if edge is not None else " off the operating point"
        raise ValueError(f"the transient {where} {worst * 1e3:.3f} mV{tail}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    operating = measure.read_wrdata(os.path.join(folder, "step_op.data"), NODES)
    data = measure.distinct_times(measure.read_wrdata(os.path.join(folder, "step.data"), ["time"] + NODES))
    t = data["time"]

    # the transient starts from the operating point, and is still there before the edge
    lines = start_lines(t, data, operating, T_UP)

    figures = []
    for name, edge, stop in (("up", T_UP, T_DOWN), ("down", T_DOWN, T_END)):
        step = loop.step_response(t, data["v(xpa.vbs)"], edge, stop, WINDOW)
        gate = loop.step_response(t, data["v(xpa.in)"], edge, stop, WINDOW)
        lines.append(f"{name} step: vbs {step['start'] * 1e3:.3f} to {step['final'] * 1e3:.3f} mV, overshoot "
                     f"{step['overshoot_pct']:.2f}%, within 2% in {step['settle'] * 1e9:.2f} ns; the stack gate "
                     f"within 2% in {gate['settle'] * 1e9:.2f} ns")
        figures += [(f"{name}_vbs_step_mv", step["delta"] * 1e3), (f"{name}_overshoot_pct", step["overshoot_pct"]),
                    (f"{name}_settle_ns", step["settle"] * 1e9), (f"{name}_gate_settle_ns", gate["settle"] * 1e9)]
    post.emit(lines, figures)


if __name__ == "__main__":
    post.run(main, "reference_step")
