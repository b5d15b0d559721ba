#!/usr/bin/env python3
"""Loop grid: hs_ctrl in Icarus around the fitted model over the supply range and five load cases."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ctrl_bench as bench  # noqa: E402
import model  # noqa: E402

SUPPLIES = (1.14, 1.20, 1.32)
# CLK's first rising edge, at the bench's phase and a quarter, a half and three quarters of a cycle
# later
CLOCK_PHASES = (0.0, 15.6e-9, 31.25e-9, 47e-9)
BLEED_ONLY = 0.0
STOP_WINDOWS = 10
SETTLE = bench.TRACK_WINDOWS * bench.WINDOW
# The bleed-only wake-up runs longer, so that a late READY still gets a figure. Four windows keep it
# near 15 us, because longer runs with the bleed alone stalled on the model's implicit equations
# between 14.3 and 20.3 us, with either integration method and at steps down to 0.25 ns.
LATE_WINDOWS = 4
# the rated-load wake-up runs at least this long, as the regulate bench does, so that READY and V_AES
# are seen for several windows of tracking
WAKE_END = bench.T_PD + 12.5e-6


def cases():
    """(name, activity against time, load steps, end time); wake-up cases have no step."""
    event = bench.T_LOAD_STOP
    held = bench.LOAD_DATA_SHARE
    after = bench.RECOVERY_LIMIT + 0.5 * bench.WINDOW
    wake_end = bench.T_EVENT + SETTLE
    restart = event + STOP_WINDOWS * bench.WINDOW
    return [
        ("wake_rated", [(0, 1.0)], [], max(wake_end, WAKE_END)),
        ("wake_bleed", [(0, BLEED_ONLY)], [], wake_end + LATE_WINDOWS * bench.WINDOW),
        ("load_stop", [(0, 1.0), (event, 1.0), (event + 1e-9, held)], [event], event + after),
        ("restart", [(0, 1.0), (event, 1.0), (event + 1e-9, held), (restart, held), (restart + 1e-9, 1.0)],
         [event, restart], restart + after),
        ("start_after_ready", [(0, held), (event, held), (event + 1e-9, 1.0)], [event], event + after),
    ]


def evaluate(name, table, steps):
    scenario = bench.Scenario(name)
    if not steps:
        bench.wake_checks(scenario, table)
        return scenario
    ready = bench.first_rise(table, "ready_level", bench.T_PD)
    alarm = bench.first_rise(table, "alarm_level", bench.T_PD)
    scenario.figure("READY " + (f"{(ready - bench.T_PD) * 1e6:.2f} us after PD" if ready else "never"))
    scenario.figure("ALARM " + (f"at {alarm * 1e6:.2f} us" if alarm else "never"))
    scenario.check("READY in time", ready is not None and ready - bench.T_PD <= bench.WAKE_LIMIT)
    scenario.check("no ALARM", alarm is None)
    bench.band_while_ready(scenario, table, steps)
    after = bench.span(table, steps[0], bench.ends_at(table))
    scenario.figure(f"V_AES {table['rail'][after].min():.3f} to {table['rail'][after].max():.3f} V "
                    "after the first step")
    return scenario


def main():
    run, vdd, vref = model.environment()
    bench.check_cosim()
    parameters = model.fit_parameters(run, vdd, vref)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"# loop target V_AES {model.loop_target(parameters, vref):.4f} V at {corner}")

    errors = []
    failures = 0
    checks = 0
    for supply in SUPPLIES:
        for phase in CLOCK_PHASES:
            for name, activity, steps, end in cases():
                label = f"{name}_{supply:.2f}_{phase * 1e9:.0f}ns".replace(".", "v")
                def deck(max_step, name=name, supply=supply, end=end, activity=activity, phase=phase):
                    return bench.cosim_deck(parameters, f"{name} at {supply:.2f} V, CLK from {phase * 1e9:.2f} ns",
                                            end, [(0, supply)], vref, load_points=activity, max_step=max_step,
                                            clock_phase=phase)
                try:
                    table, seconds, note = bench.simulate_steps(run, label, deck, end)
                except (bench.BenchError, model.BenchError) as error:
                    errors.append(str(error))
                    continue
                if note:
                    print(f"# {note}")
                scenario = evaluate(name, table, steps)
                checks += len(scenario.checks)
                failures += scenario.failures()
                print(f"grid {corner} VDD {supply:.2f} V CLK {phase * 1e9:.2f} ns " + scenario.line()
                      + f"; CPU {seconds:.1f} s")

    return bench.finish("loop_grid", errors, [("checks", checks), ("failures", failures)])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, model.BenchError) as error:
        print(f"loop_grid: {error}", file=sys.stderr)
        sys.exit(1)
