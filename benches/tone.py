"""tone figures"""

import os

from homstack import measure, netlist, post

FREQ = 3.5e9
PAV_DBM = -25.0
SETTLED = 80e-9
QUIET = (75e-9, 85e-9)
PERIODS = 40
NODES = ["v(xpa.in)", "v(xpa.g)", "v(xpa.d)", "v(xpa.out)", "v(xpa.n1)", "v(xpa.n2)",
         "v(xpa.n3)", "v(xpa.xstack.g2)", "v(xpa.xstack.g3)", "v(xpa.xstack.g4)", "v(xpa.vbs)",
         "v(xpa.vg2)", "v(xpa.vg3)", "v(xpa.vg4)", "v(xpa.vbd)", "v(xpa.vcas)",
         "v(xpa.xcompensator.tap)", "v(xpa.shift)"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    netlist.require_nets(os.path.join(folder, "run.sp"), [node[2:-1] for node in NODES] + ["pout"])
    operating = measure.read_wrdata(os.path.join(folder, "tone_op.data"), NODES)
    data = measure.distinct_times(
        measure.read_wrdata(os.path.join(folder, "tone.data"), ["time", "v(pout)"] + NODES))
    t = data["time"]

    # bias at the end of power-up against the operating point
    print(f"{'node':20s} {'op':>9s} {'80 ns':>9s}")
    worst = (-1.0, None)
    for node in NODES:
        op_value = float(operating[node][0])
        settled = measure.interp_at(t, data[node], SETTLED)
        print(f"{node:20s} {op_value:9.4f} {settled:9.4f}")
        worst = max(worst, (abs(settled - op_value) * 1e3, node))
    print(f"settle_mv = {worst[0]:.3f}")
    print(f"settle_node: {worst[1]}")

    # residual before the tone, at the load and at the stack gate
    quiet_levels = []
    all_quiet = True
    for node in ("v(pout)", "v(xpa.in)"):
        level, ok = measure.quiet(t, data[node], *QUIET)
        print(f"quiet {node}: {level:.1f} dBm, {'quiet' if ok else 'NOT QUIET'}")
        quiet_levels.append(level)
        all_quiet = all_quiet and ok
    print(f"quiet_dbm = {max(quiet_levels):.2f}")

    # tone over the last two windows of whole periods
    t_end = t[-1]
    later = measure.phasor(t, data["v(pout)"], FREQ, t_end, PERIODS)
    earlier = measure.phasor(t, data["v(pout)"], FREQ, t_end - PERIODS / FREQ, PERIODS)
    pout_dbm = measure.power_dbm(later)
    print(f"pout_dbm = {pout_dbm:.3f}")
    print(f"drift_db = {measure.drift_db(earlier, later):.4f}")
    if all_quiet:
        print(f"gain_db = {pout_dbm - PAV_DBM:.3f}")
    else:
        print("gain_db not given: the output was not quiet before the tone")


if __name__ == "__main__":
    post.run(main, "tone")
