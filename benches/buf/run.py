"""Buffer benches"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import buffer_decks as decks  # noqa: E402
import buffer_figures as figures  # noqa: E402
from connections import MatchError  # noqa: E402
from fabcml.ngspice import NgspiceError, check_range, run_decks  # noqa: E402

BUILD = decks.ROOT / "build" / "buf"
EXTRACTED = decks.ROOT / "build" / "extracted"

# Point of the capacitance that the netlist sum is held against
CAPACITANCE_POINT = ("1", "high")


def limit_text(figure):
    low, high = figures.LIMITS[figure]
    unit = figures.UNITS[figure]
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    return f"at most {high:g} {unit}".strip()


def band_text(band):
    return f"{band[0]:g} to {band[1]:g}"


def second_figures(results, cells, corner, folder):
    """(figure, bench text, second figure text, ratio, band) at one corner."""
    dc, check = results[f"dc_{corner}"], results[f"check_{corner}"]
    standby, capacitance = results[f"standby_{corner}"], results[f"capacitance_{corner}"]
    ripple = results[f"ripple_{corner}"]
    found = []

    # swing against I times R
    swing, _ = figures.swing_mv(dc)
    hand, resistance = figures.swing_from_load_mv(dc, check)
    tail, _ = figures.tail_ua(dc)
    found.append(("swing_mv", f"{swing:.1f} mV", f"{hand:.1f} mV = {tail:.2f} uA x {resistance / 1000:.2f} kohm, "
                  f"the load copy's chord at {decks.DRIVE_DROP * 1000:g} mV", swing / hand, figures.CHECK_BAND))

    # gain against gm times R
    gain = figures.gain(dc)
    hand = figures.gain_from_devices(check)
    found.append(("gain", f"{gain:.3f}", f"{hand:.3f} = {check['pair_gm_us']:.1f} uS / ({check['load_gds_us']:.1f} "
                  f"+ {check['pair_gds_us']:.1f}) uS", gain / hand, figures.CHECK_BAND))

    # tail against the mirror of IREF
    hand = figures.tail_from_iref(check)
    found.append(("tail_ua", f"{tail:.2f} uA", f"{hand:.2f} uA = {decks.bias_decks.MIRROR_RATIO} x IREF "
                  f"{check['iref_ua']:.3f} uA", tail / hand, figures.CHECK_BAND))

    # standby against the sleep path's off current
    ratio, state = figures.standby_ratio(dc, standby)
    asleep = standby[f"standby_{state}_na"]
    hand = figures.standby_from_devices_na(standby)
    parts = ", ".join(f"{name.replace('_pa', '').replace('_', ' ')} {standby[name]:.1f} pA"
                      for name in decks.OFF_FIGURES)
    found.append(("standby_ratio", f"{ratio:.0f} ({asleep:.4f} nA asleep)",
                  f"{tail * 1000 / hand:.0f} ({hand:.4f} nA = {parts})", asleep / hand, figures.CHECK_BAND))

    # mismatch against the netlist's capacitance
    mismatch, point = figures.mismatch_pct(capacitance)
    state, level = CAPACITANCE_POINT
    simulated = [capacitance[decks.capacitance_figure(output, state, level)] for output in ("y", "yn")]
    sums = [figures.netlist_capacitance_ff(cells.gate, net) for net in ("Y", "Y_N")]
    parts = "; ".join(f"{net} " + ", ".join(f"{name} {value:.2f}" for name, value in parts.items())
                      for net, (_, parts) in zip(("Y", "Y_N"), sums))
    mirrored, mirror_level = figures.mirror_mismatch_pct(capacitance)
    found.append(("mismatch_pct", f"{mismatch:.2f} % at {point} (Y in state 1 against Y_N in state 0: "
                  f"{mirrored:.2f} % at both {mirror_level}); at state {state}, both {level}: Y {simulated[0]:.2f} "
                  f"fF, Y_N {simulated[1]:.2f} fF",
                  f"netlist sum Y {sums[0][0]:.2f} fF, Y_N {sums[1][0]:.2f} fF, mismatch "
                  f"{abs(sums[0][0] - sums[1][0]) / max(sums[0][0], sums[1][0]) * 100:.2f} % ({parts} fF)",
                  max(simulated) / max(sums[0][0], sums[1][0]), figures.BOUND_BAND))

    # delay against ln 2 times the output time constant
    bench = figures.bench_delays_ps(results[f"delay_{corner}"])
    delay = (bench["rise"] + bench["fall"]) / 2
    hand = figures.delay_from_time_constant_ps(resistance, sums[0][0])
    found.append(("liberty_error_pct", f"delay {delay:.2f} ps, the mean of A to Y rise {bench['rise']:.2f} ps and "
                  f"fall {bench['fall']:.2f} ps", f"{hand:.2f} ps = 0.69 x {resistance / 1000:.2f} kohm x "
                  f"({sums[0][0]:.2f} + {decks.LOAD_FF:g}) fF, Y's netlist sum and the load", delay / hand,
                  figures.DELAY_BAND))

    # ripple against the waveform
    ripple_pct = figures.ripple_pct(ripple)
    mean, peak_to_peak = figures.ripple_from_waveform(folder / f"ripple_{corner}" / decks.WAVEFORM)
    hand = peak_to_peak / mean * 100
    found.append(("ripple_pct", f"{ripple_pct:.2f} % ({ripple['peak_to_peak_ua']:.2f} uA on {ripple['mean_ua']:.2f} "
                  "uA)", f"{hand:.2f} % ({peak_to_peak:.2f} uA on {mean:.2f} uA from {decks.WAVEFORM})",
                  ripple_pct / hand, figures.CHECK_BAND))

    # steering against the pair's branch currents
    steering, _ = figures.steering_pct(dc)
    hand = figures.steering_from_pair(check)
    found.append(("steering_pct", f"{steering:.2f} %", f"{hand:.2f} % = on pair {check['on_pair_ua']:.2f} uA, "
                  f"off pair {check['off_pair_ua']:.3f} uA", steering / hand, figures.CHECK_BAND))

    # toggle rate against the output time constant
    toggle = figures.toggle_ghz(results[f"toggle_{corner}"])
    output = sum(capacitance[name] for name in decks.CAPACITANCE_FIGURES) / len(decks.CAPACITANCE_FIGURES)
    hand = figures.toggle_from_time_constant_ghz(resistance, output)
    found.append(("toggle_ghz", f"{toggle:.3f} GHz", f"{hand:.3f} GHz from tau = {resistance / 1000:.2f} kohm x "
                  f"({output:.2f} + {decks.LOAD_FF:g}) fF", toggle / hand, figures.BOUND_BAND))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the mcml_buf_1 benches on the extracted netlists of "
                                     "mcml_buf_1 and mcml_bias, with a second figure for each row at tt.")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help="folder of signoff extract's netlists (build/extracted)")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    # read the netlists
    try:
        cells = decks.file_cells(arguments.extracted / "mcml_buf_1.spice", arguments.extracted / "mcml_bias.spice")
        every = []
        for name in decks.SPEC_CORNERS:
            corner = decks.bias_decks.corner(name)
            every += decks.bench_decks(corner, cells)
            if name == decks.CHECK_CORNER:
                every += decks.check_decks(corner, cells)
    except (MatchError, OSError) as error:
        print(f"buf: {error}; run signoff extract signoff/central.toml mcml_buf_1 mcml_bias", file=sys.stderr)
        return 1
    print(f"buf: {len(every)} decks from {cells.source} into {BUILD.relative_to(decks.ROOT)}")

    # run the decks and judge the rows
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        results = run_decks(every, BUILD, workers=arguments.workers)
        rows = [(corner, figure, value, source) for corner in decks.SPEC_CORNERS
                for figure, value, source in figures.run_figures(results, corner)
                if corner in figures.CORNERS.get(figure, decks.SPEC_CORNERS)]
        checks = second_figures(results, cells, decks.CHECK_CORNER, BUILD)
    except (MatchError, NgspiceError, OSError) as error:
        print(f"buf: {error}", file=sys.stderr)
        return 1

    # report the rows
    missed = []
    for corner, figure, value, source in rows:
        verdict = figures.judge(figure, value).verdict
        stretch = figure in figures.STRETCH
        if verdict != "pass" and not stretch:
            missed.append(f"{figure} {corner}")
        print(f"buf: {figure} {corner}: {value:.4g} ({limit_text(figure)}{', reported' if stretch else ''}) "
              f"{verdict}, from {source}")

    # report the second figures
    wrong = []
    for figure, bench, second, ratio, band in checks:
        verdict = check_range(figure, ratio, *band).verdict
        if verdict != "pass":
            wrong.append(figure)
        print(f"buf: {figure} {decks.CHECK_CORNER}: bench {bench}; second figure {second}; ratio {ratio:.3f} "
              f"({band_text(band)}) {verdict}")

    binding = [row for row in rows if row[1] not in figures.STRETCH]
    print(f"buf: {len(binding) - len(missed)} of {len(binding)} binding rows meet their limits"
          + (f" ({', '.join(missed)} miss)" if missed else "")
          + f"; {len(checks) - len(wrong)} of {len(checks)} second figures agree, in "
          f"{time.monotonic() - started:.0f} s")
    return 1 if missed or wrong else 0


if __name__ == "__main__":
    sys.exit(main())
