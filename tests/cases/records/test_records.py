# ==========================================================================
# test_records.py - known-answer tests for records/records.py
# ==========================================================================
# usage (from the project root): python tests/cases/records/test_records.py OUT_DIR
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, "records")
import records as rec  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/records_tests"
PY = sys.executable
results = []


def check(name, ok, why=""):
    results.append((name, ok))
    print(("PASS " if ok else "FAIL ") + name + ("" if ok else f": {why}"))


def close(a, b, rel=1e-9, abs_=0.0):
    return abs(a - b) <= max(rel * abs(b), abs_)


def write(name, text):
    path = os.path.join(OUT, name)
    with open(path, "w") as fh:
        fh.write(text)
    return path


# tiny VCD
HEADER = """$date today $end
$timescale 1ps $end
$scope module tb_gcd $end
$var wire 1 ! clk_tb $end
$scope module dut $end
$var wire 1 " a $end
$var wire 2 # b [1:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
"""
CHANGES = """#0
$dumpvars
0"
b00 #
$end
#100
1"
#1000
b11 #
0"
#1500
b01 #
#2200
1"
0"
#2500
b10 #
#2999
"""
CAPS = "# net pin_cap_F wire_cap_F\na 1.0e-15 0.5e-15\nb[1] 1.5e-15 0.5e-15\nb[0] 3.0e-15 0\n"


def known_pattern():
    vcd = write("pattern.vcd", HEADER + CHANGES)
    nets = write("pattern_nets.txt", CAPS)
    caps = rec.load_nets(nets)
    got = rec.cycle_charge(vcd, caps, 1000.0, 3, 1.2, "rising")
    want = np.array([1.5, 5.0, 2.0]) * 1e-15 * 1.2
    check("rising_charge_per_cycle", np.allclose(got["charge"], want, rtol=1e-12, atol=0),
          f"{got['charge']} C, want {want}")
    current = got["charge"] / 1e-9
    check("rising_current_per_cycle",
          np.allclose(current, [1.8e-6, 6.0e-6, 2.4e-6], rtol=1e-12, atol=0), f"{current} A")
    check("rise_fall_counts", list(got["rises"]) == [1, 2, 1] and list(got["falls"]) == [0, 2, 1],
          f"rises {list(got['rises'])}, falls {list(got['falls'])}")
    check("net_count_and_capacitance", got["nets"] == 3 and close(got["cap_total"], 6.5e-15),
          f"{got['nets']} nets, {got['cap_total']} F")
    both = rec.cycle_charge(vcd, caps, 1000.0, 3, 1.2, "both")
    want = np.array([1.5, 8.5, 5.0]) * 1e-15 * 1.2
    check("both_edges_charge_per_cycle", np.allclose(both["charge"], want, rtol=1e-12, atol=0),
          f"{both['charge']} C, want {want}")


def step_average():
    got = rec.step_average([1e-3, 2e-3, 3e-3], 1e-9, 0.25e-9, 12)
    want = np.repeat([1e-3, 2e-3, 3e-3], 4)
    check("step_average_quarter_period", np.allclose(got, want, rtol=1e-9), f"{got}")
    got = rec.step_average([1e-3, 2e-3, 3e-3], 1e-9, 0.4e-9, 7)
    want = [1e-3, 1e-3, 1.5e-3, 2e-3, 2e-3, 3e-3, 3e-3]
    check("step_average_charge_conserved", np.allclose(got, want, rtol=1e-9), f"{got}")
    try:
        rec.step_average([1e-3], 1e-9, 0.4e-9, 3)
        check("step_average_too_short_fails", False, "no error")
    except rec.RecordError:
        check("step_average_too_short_fails", True)


def copies():
    base = np.array([1.0, 2.0, 3.0, 4.0, 10.0])
    total, offsets = rec.copies_current(base, 7, 5)
    check("copies_mean", close(total.mean(), 7 * base.mean(), 1e-12), f"{total.mean()}")
    want = sum(np.roll(base, -int(o)) for o in offsets)
    check("copies_offsets", np.allclose(total, want), f"{total}")
    again, _ = rec.copies_current(base, 7, 5)
    check("copies_seeded", np.array_equal(total, again), "differs on a second run")


def grid():
    r, l, c, v0, i = 0.5, 1e-9, 5e-9, 1.2, 5e-3
    f0, q = rec.grid_figures(r, l, c)
    check("grid_resonance_1nH_5nF", close(f0, 71.176254e6, 1e-6), f"{f0} Hz")
    check("grid_q_1nH_5nF", close(q, 0.894427, 1e-5), f"{q}")
    flat = rec.grid_response(np.full(1000, i), v0, r, l, c, 0.7e-9, i0=i)
    check("grid_dc_point", np.allclose(flat, v0 - r * i, rtol=0, atol=1e-12),
          f"{flat.min()} to {flat.max()} V")
    settle = rec.grid_response(np.full(20000, i), v0, r, l, c, 0.7e-9, i0=0.0)
    check("grid_dc_drop_after_step", close(settle[-1], v0 - r * i, 0, 1e-12),
          f"{settle[-1]} V, want {v0 - r * i}")
    # step response of a light-loss grid against its closed form
    r, l, c, step = 0.01, 1e-9, 1e-9, 0.05e-9
    f0, q = rec.grid_figures(r, l, c)
    check("grid_resonance_1nH_1nF", close(f0, 159.154943e6, 1e-6) and close(q, 100.0, 1e-9),
          f"{f0} Hz, Q {q}")
    n = 4000
    v = rec.grid_response(np.full(n, i), v0, r, l, c, step, i0=0.0)
    t = np.arange(n + 1) * step
    alpha = r / (2 * l)
    wd = math.sqrt(1 / (l * c) - alpha**2)
    # e = v - (V0 - R I): e'' + (R/L) e' + e/(LC) = 0, e(0) = R I, e'(0) = -I/C
    b = (-i / c + alpha * r * i) / wd
    vc = v0 - r * i + np.exp(-alpha * t) * (r * i * np.cos(wd * t) + b * np.sin(wd * t))
    err = np.max(np.abs(v - vc))
    check("grid_step_closed_form", err < 1e-9, f"largest difference {err} V")
    dev = v - (v0 - r * i)
    cross = np.where(np.sign(dev[1:]) != np.sign(dev[:-1]))[0]
    ring = (len(cross) - 1) / (2 * (t[cross[-1]] - t[cross[0]])) if len(cross) > 2 else 0.0
    check("grid_ringing_frequency", close(ring, wd / (2 * math.pi), 2e-3),
          f"{ring} Hz, want {wd / (2 * math.pi)}")


def noise_figures():
    t = np.arange(100000) * 1e-9
    v = 1.1 + 1e-3 * np.sin(2 * math.pi * 1e6 * t + 0.3)
    mean, rms, pp, vmin, vmax, kept = rec.noise(v, t, 0.0)
    check("noise_sine", close(mean, 1.1, 1e-9) and close(rms, 1e-3 / math.sqrt(2), 1e-4)
          and close(pp, 2e-3, 1e-4), f"mean {mean}, rms {rms}, pp {pp}")
    _, _, _, _, _, kept = rec.noise(v, t, 50e-6)
    check("noise_settle_window", kept == 50000, f"{kept} samples")
    t = np.arange(1000000) * 1e-9
    v = 1.2 + 1e-3 * np.sin(2 * math.pi * 5e4 * t) + 2e-3 * np.sin(2 * math.pi * 5e6 * t + 1.0)
    got = rec.band_rms(v, 1e-9)
    want = [1e-3 / math.sqrt(2), 0.0, 2e-3 / math.sqrt(2), 0.0, 0.0]
    check("band_rms_two_sines", np.allclose(got, want, rtol=1e-6, atol=1e-9), f"{got} V")


def run(args):
    p = subprocess.run([PY, "records/records.py"] + args, capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


SETTINGS = """[activity]
clock_period_ns = { value = 1.0, source = "test" }
seed = { value = 1, source = "test" }
reset_cycles = { value = 2, source = "test" }
vdd_V = { value = 1.2, source = "test" }
edges = { value = "rising", source = "test" }
[load]
copies = { value = 3, source = "test" }
copy_seed = { value = 2, source = "test" }
mean_current_mA = { value = 5.0, source = "test" }
[grid]
supply_V = { value = 1.2, source = "test" }
r_ohm = { value = 0.5, source = "test" }
l_nH = { value = 1.0, source = "test" }
c_nF = { value = 5.0, source = "test" }
[record]
length_ms = { value = 0.0001, source = "test" }
step_ns = { value = 0.05, source = "test" }
settle_us = { value = 0.01, source = "test" }
"""


def clock_vcd(cycles):
    """a net rising once a cycle"""
    lines = [HEADER.replace('$var wire 2 # b [1:0] $end\n', ""), "#0", "$dumpvars", '0"', "$end"]
    for k in range(cycles):
        lines += [f"#{k * 1000}", '1"', f"#{k * 1000 + 500}", '0"']
    return "\n".join(lines) + "\n"


def end_to_end():
    settings = write("settings.toml", SETTINGS)
    rc, out, err = run(["tbargs", settings])
    check("tbargs", rc == 0 and out.strip() == "+seed=1 +cycles=102 +reset_cycles=2 +period_ps=1000",
          f"exit {rc}, {out!r} {err!r}")
    vcd = write("clock.vcd", clock_vcd(102))
    nets = write("clock_nets.txt", "a 2e-15 1e-15\n")
    vin = os.path.join(OUT, "clock_vin.txt")
    summary = os.path.join(OUT, "clock_summary.txt")
    rc, out, err = run(["generate", settings, nets, vcd, vin, summary])
    if rc != 0:
        check("generate_constant_current", False, f"exit {rc}: {err.strip()}")
        return
    s = rec.read_summary(summary)
    check("generate_charge_per_cycle", s["charge_per_cycle_fC"] == "3.6",
          f"{s['charge_per_cycle_fC']} fC")
    check("generate_scale", close(float(s["scale"]), 5e-3 / (3 * 3.6e-6), 1e-3), s["scale"])
    check("generate_flat_vin", float(s["vin_noise_rms_uV"]) < 1e-3
          and s["vin_mean_V"] == "1.197500", f"{s['vin_mean_V']} V, {s['vin_noise_rms_uV']} uV")
    t, v = rec.read_wave(vin, "vin_V")
    check("generate_vin_file", len(t) == 2001 and np.allclose(np.diff(t), 0.05e-9, rtol=1e-6)
          and close(t[-1], 1e-7, 1e-6), f"{len(t)} lines, last {t[-1]}")
    # model figures: VOUT a tenth of VIN's noise
    tin = np.arange(2001) * 0.05e-9
    vin_n = 1.2 + 1e-3 * np.sin(2 * math.pi * 1e8 * tin)
    np.savetxt(os.path.join(OUT, "sine_vin.txt"), np.column_stack((tin, vin_n)),
               fmt=("%.9e", "%.9f"))
    np.savetxt(os.path.join(OUT, "sine_vout.txt"),
               np.column_stack((tin, 0.85 + 1e-4 * np.sin(2 * math.pi * 1e8 * tin))),
               fmt=("%.9e", "%.9f"))
    rc, out, err = run(["noise", settings, os.path.join(OUT, "sine_vin.txt"),
                        os.path.join(OUT, "sine_vout.txt"), summary])
    s = rec.read_summary(summary) if rc == 0 else {}
    check("noise_ratio_minus_20_dB", rc == 0 and s.get("vout_vin_rms_dB") == "-20.00",
          f"exit {rc}, {s.get('vout_vin_rms_dB')} {err.strip()}")
    np.savetxt(os.path.join(OUT, "sine_vout3.txt"),
               np.column_stack((tin, vin_n, 0.85 + 1e-4 * np.sin(2 * math.pi * 1e8 * tin))),
               fmt=("%.9e", "%.9e", "%.9e"))
    rc, out, err = run(["noise", settings, os.path.join(OUT, "sine_vin.txt"),
                        os.path.join(OUT, "sine_vout3.txt"), os.path.join(OUT, "s3.txt")])
    s3 = rec.read_summary(os.path.join(OUT, "s3.txt")) if rc == 0 else {}
    check("noise_model_three_columns", rc == 0 and s3.get("vout_vin_rms_dB") == "-20.00",
          f"exit {rc}, {s3.get('vout_vin_rms_dB')} {err.strip()}")
    with open(summary, "a") as fh:
        fh.write("time_flow_s = 1\ntime_simulation_s = 1\ntime_record_s = 1\n"
                 "time_model_s = 0\nmodel_status = ran\n")
    rc, out, err = run(["doc", settings, summary, os.path.join(OUT, "records.rst")])
    text = open(os.path.join(OUT, "records.rst")).read() if rc == 0 else ""
    check("doc_written", rc == 0 and "6. Model response" in text and "-20.00" in text,
          f"exit {rc} {err.strip()}")


def failures():
    settings = write("settings.toml", SETTINGS)
    good_vcd = write("pattern.vcd", HEADER + CHANGES)
    nets = write("pattern_nets.txt", CAPS)
    vin = os.path.join(OUT, "fail_vin.txt")
    summ = os.path.join(OUT, "fail_summary.txt")
    cases = [
        ("missing_settings", ["tbargs", os.path.join(OUT, "none.toml")]),
        ("garbled_settings", ["tbargs", write("garbled.toml", "[activity\nseed = ")]),
        ("settings_missing_key", ["tbargs", write("nokey.toml",
                                                  SETTINGS.replace('seed = { value = 1, source = "test" }\n', ""))]),
        ("settings_unknown_key", ["tbargs", write("unknown.toml",
                                                  SETTINGS + '[other]\nx = { value = 1, source = "t" }\n')]),
        ("settings_text_for_number", ["tbargs", write("text.toml",
                                                      SETTINGS.replace('value = 0.5,', 'value = "0.5",'))]),
        ("settings_out_of_range", ["tbargs", write("range.toml",
                                                   SETTINGS.replace('value = 5.0, source = "test" }\n[grid]', 'value = -5.0, source = "test" }\n[grid]'))]),
        ("settings_no_source", ["tbargs", write("nosource.toml",
                                                SETTINGS.replace('{ value = 1.0, source = "test" }', '{ value = 1.0, source = "" }'))]),
        ("settings_bad_period", ["tbargs", write("period.toml",
                                                 SETTINGS.replace("clock_period_ns = { value = 1.0", "clock_period_ns = { value = 1.0015"))]),
        ("missing_nets", ["generate", settings, os.path.join(OUT, "none.txt"), good_vcd, vin, summ]),
        ("garbled_nets", ["generate", settings, write("g_nets.txt", "a 1e-15\n"), good_vcd, vin, summ]),
        ("nets_not_numbers", ["generate", settings, write("t_nets.txt", "a one two\n"), good_vcd, vin, summ]),
        ("nets_negative", ["generate", settings, write("n_nets.txt", "a -1e-15 0\n"), good_vcd, vin, summ]),
        ("missing_vcd", ["generate", settings, nets, os.path.join(OUT, "none.vcd"), vin, summ]),
        ("garbled_vcd", ["generate", settings, nets, write("g.vcd", "this is not a VCD\n"), vin, summ]),
        ("vcd_cut_in_header", ["generate", settings, nets, write("cut.vcd", HEADER[:120]), vin, summ]),
        ("vcd_unparsed_change", ["generate", settings, nets,
                                 write("u.vcd", HEADER + CHANGES.replace("#1500", "%1500")), vin, summ]),
        ("vcd_net_without_capacitance", ["generate", settings,
                                         write("short_nets.txt", "a 1e-15 0\nb[1] 1e-15 0\n"), good_vcd, vin, summ]),
        ("vcd_extracted_net_not_simulated", ["generate", settings,
                                             write("extra_nets.txt", CAPS + "c 1e-15 0\n"), good_vcd, vin, summ]),
        ("vcd_too_few_cycles", ["generate", settings, nets, good_vcd, vin, summ]),
        ("missing_vout", ["noise", settings, write("v.txt", "0 1.2\n1e-9 1.2\n"),
                          os.path.join(OUT, "none.txt"), summ]),
        ("garbled_vout", ["noise", settings, write("v2.txt", "0 1.2\n1e-9 1.21\n"),
                          write("vo.txt", "0 0.85\n1e-9 0.85 extra\n"), summ]),
        ("vout_widths_mixed", ["noise", settings, os.path.join(OUT, "sine_vin.txt"),
                               write("vo3.txt", "0 1.2 0.85\n1e-9 0.851\n"), summ]),
        ("vout_short_span", ["noise", settings, os.path.join(OUT, "sine_vin.txt"),
                             write("vo2.txt", "0 0.85\n1e-9 0.851\n"), summ]),
        ("doc_missing_figure", ["doc", settings, write("s.txt", "nets = 3\n"),
                                os.path.join(OUT, "fail.rst")]),
    ]
    for name, args in cases:
        rc, out, err = run(args)
        ok = rc == 1 and "error:" in err and "Traceback" not in err
        check("fails_" + name, ok, f"exit {rc}, stderr {err.strip()[:200]!r}")


def main():
    os.makedirs(OUT, exist_ok=True)
    for f in (known_pattern, step_average, copies, grid, noise_figures, end_to_end, failures):
        try:
            f()
        except Exception as e:
            check(f.__name__, False, f"crashed: {type(e).__name__}: {e}")
    passed = sum(ok for _, ok in results)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if results and passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
