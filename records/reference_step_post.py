"""Reference step figures"""

import os

from homstack import loop, measure, post

# the deck's edges and the windows read around them
T_UP, T_DOWN, T_END = 20e-9, 220e-9, 420e-9
WINDOW = 10e-9
NODES = ["v(xpa.vbs)", "v(xpa.xbias.t)", "v(xpa.xbias.nr)", "v(xpa.xbias.p)", "v(xpa.in)", "v(xpa.vg2)",
         "v(xpa.vbd)", "v(iref)"]
OP_TOLERANCE = 1e-4


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    operating = measure.read_wrdata(os.path.join(folder, "step_op.data"), NODES)
    data = measure.distinct_times(measure.read_wrdata(os.path.join(folder, "step.data"), ["time"] + NODES))
    t = data["time"]

    # the transient starts from the operating point, and is still there before the edge
    lines = ["bias nodes, operating point / transient start / before the edge, mV:"]
    worst = 0.0
    for node in NODES:
        before = measure.window_mean(t, data[node], T_UP, 4, 1 / (WINDOW / 4))
        start = float(data[node][0])
        worst = max(worst, abs(start - float(operating[node][0])), abs(before - float(operating[node][0])))
        lines.append(f"  {node[2:-1]} {float(operating[node][0]) * 1e3:.3f} / {start * 1e3:.3f} / {before * 1e3:.3f}")
    if worst > OP_TOLERANCE:
        raise ValueError(f"the transient leaves the operating point by {worst * 1e3:.3f} mV before the edge")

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
