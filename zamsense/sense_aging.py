"""Sense amplifier aging bench."""

import argparse
import sys

from . import aging, duty, search, workload as workloads


def main():
    parser = argparse.ArgumentParser(description="Duty factors, aged netlist, aged reads and offsets of the amplifier.")
    parser.add_argument("--offset-sigma-mv", type=float, required=True,
                        help="offset sigma of the amplifier; the aged reads stand against six of it")
    options = parser.parse_args()
    if not options.offset_sigma_mv > 0:
        parser.error(f"--offset-sigma-mv must be above zero, not {options.offset_sigma_mv}")
    try:
        header, netlist, folder = search.bench_inputs()
        load = workloads.read_workload()

        # duty factors and fresh delays
        print(f"simulating fresh cycles, workload {workloads.DEFAULT.name}")
        duties, fractions, fresh, timing = duty.measure(header, netlist, folder, load)
        for data, (delay, width) in timing.items():
            print(f"read {data}: SAE {delay * 1e12:.1f} ps after the wordline, {width * 1e9:.3f} ns wide")
        duty_path = folder / "zam_sa.duty"
        duty.write_duty(duty_path, duties, f"workload {workloads.DEFAULT.name}")
        for name, (kind, value) in duties.items():
            kinds = " ".join(f"{kind_name} {fraction:.3f}" for kind_name, fraction in fractions[name].items())
            print(f"duty {name} {kind} {value:.4f} ({kinds})")

        # aged netlist
        aged_path = folder / "zam_sa_aged.spice"
        aging.write_aged(netlist, duty_path, aged_path)
        print(f"wrote {aged_path.name}")

        # aged delays
        print("simulating aged cycles")
        offset = 6 * options.offset_sigma_mv * 1e-3
        # the aged idle cycle is not needed: the duty factors come from the fresh cycles
        runs, subckt = duty.simulate_cycles(header, netlist, folder, load, "zam_sa_aged", [aged_path], stem="aged_cycles",
                                            offset=offset, kinds=["read0", "read1", *duty.WORST])
        aged = duty.read_delays(runs, subckt, load.period_ns * 1e-9)
        worst = duty.worst_reads(runs, subckt, load.period_ns * 1e-9)
        for data, (decision, restart, correct) in worst.items():
            decided = "undecided" if decision is None else f"decision {decision * 1e12:.1f} ps"
            print(f"aged read {data} against {offset * 1e3:.1f} mV: {decided}, precharge {restart * 1e12:.1f} ps after SAE, "
                  f"{'correct' if correct else 'wrong'}")
        rises = {}
        for data in (0, 1):
            rises[data] = 100 * (aged[data] / fresh[data] - 1)
            print(f"delay read {data}: fresh {fresh[data] * 1e12:.1f} ps, aged {aged[data] * 1e12:.1f} ps, rise {rises[data]:+.2f} %")

        # systematic offsets for either previous output
        # Q and QB start at either previous read's levels; the figure is the
        # larger magnitude of the two.
        column = search.column_capacitance(header, netlist, folder)
        print(f"column load: BL {column[0] * 1e15:.2f} fF, BLB {column[1] * 1e15:.2f} fF")
        offsets = {}
        for previous in (0, 1):
            print(f"searching the offset, previous output {previous}")
            fresh_offset = search.find_offset(header, netlist, folder, previous=previous, stem=f"offset_fresh{previous}",
                                              column=column)
            offsets[previous] = search.find_offset(header, netlist, folder, "zam_sa_aged", [aged_path], previous,
                                                   stem=f"offset_aged{previous}", column=column)
            print(f"offset previous {previous}: fresh {fresh_offset * 1e3:+.2f} mV, aged {offsets[previous] * 1e3:+.2f} mV")
    except (search.SimulationError, ValueError) as error:
        print(f"sense_aging: {error}", file=sys.stderr)
        return 1
    print(f"offset_sigma_used_mv = {options.offset_sigma_mv:.3f}")
    print(f"sae_delay_ps = {max(delay for delay, _ in timing.values()) * 1e12:.1f}")
    print(f"sae_width_ns = {max(width for _, width in timing.values()) * 1e9:.3f}")
    print(f"aged_read_correct = {sum(correct for _, _, correct in worst.values())}")
    if all(decision is not None for decision, _, _ in worst.values()):
        print(f"aged_read_margin_ps = {min(restart - decision for decision, restart, _ in worst.values()) * 1e12:.1f}")
    print(f"delay_rise_pct = {max(rises.values()):.3f}")
    print(f"offset_aged_mv = {max(abs(value) for value in offsets.values()) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
