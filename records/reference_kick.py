"""Reference kick figures"""

import os

from homstack import loop, measure, post
from homstack.bench import simulate, write_deck
from reference_step_post import NODES, start_lines

# 1% of the cascode top's current, into t, with an edge far shorter than the loop's period
KICK = "ikick 0 t dc 0 pwl(0 0 20n 0 20.02n 10u)"
T_KICK, T_END = 20e-9, 80e-9
WINDOW = 5e-9


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    cells = os.path.join(folder, "kick_cells.spice")
    with open(cells, "w") as handle:
        handle.write(loop.add_to_subckt(text, "bias", ["* 10 uA kick into t", KICK]))
    simulate(write_deck("records/reference_kick.sp", os.path.join(folder, "kick.sp"), header, cells))

    operating = measure.read_wrdata(os.path.join(folder, "kick_op.data"), NODES)
    data = measure.distinct_times(measure.read_wrdata(os.path.join(folder, "kick.data"), ["time"] + NODES))
    t = data["time"]
    lines = start_lines(t, data, operating)
    step = loop.step_response(t, data["v(xpa.vbs)"], T_KICK, T_END, WINDOW)
    top = loop.step_response(t, data["v(xpa.xbias.t)"], T_KICK, T_END, WINDOW)
    lines.append(f"10 uA into t: vbs {step['delta'] * 1e6:+.1f} uV, overshoot {step['overshoot_pct']:.1f}%, "
                 f"within 2% in {step['settle'] * 1e9:.2f} ns; t {top['delta'] * 1e6:+.1f} uV, overshoot "
                 f"{top['overshoot_pct']:.1f}%")
    figures = [("kick_vbs_uv", step["delta"] * 1e6), ("kick_overshoot_pct", step["overshoot_pct"]),
               ("kick_settle_ns", step["settle"] * 1e9)]
    post.emit(lines, figures)


if __name__ == "__main__":
    post.run(main, "reference_kick")
