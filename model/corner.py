"""The model at one corner."""
import os

import numpy as np

from . import loop, noise, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNTRIMMED_CODE = 8
SEEDS = 16                  # seeded fb phases of the trim replay, each N
NOISE_GRID = np.logspace(3, 9, 601)


def corner_scales(path=os.path.join(ROOT, "signoff", "putbackpll.limits.toml")):
    """(res_scale, cap_scale) of every corner in the locked limits."""
    import tomllib
    with open(path, "rb") as f:
        corners = tomllib.load(f)["corner"]
    return [(c["params"]["res_scale"], c["params"]["cap_scale"]) for c in corners]


def static_phase_limit(path=os.path.join(ROOT, "signoff", "putbackpll.limits.toml")):
    """The static phase error limit in s: where the loop may sit off the sampler's zero."""
    import tomllib
    with open(path, "rb") as f:
        rows = [r for r in tomllib.load(f)["spec"] if r["name"] == "static_phase"]
    if len(rows) != 1 or rows[0].get("unit") != "ps":
        raise ValueError("no static_phase row in ps in %s" % path)
    return rows[0]["max"] * 1e-12


def nominal_gain(blocks):
    """The window of Kpd Gm R Kvco over every corner's R and C, and its centre, in 1/s. Only this
    corner's pump lag is at hand, so it stands for every corner's; the trim table's generator
    takes each corner's own."""
    design = blocks["filter_design"]
    lag = trim.pump_lag(blocks)
    return trim.gain_window(design["rf"], design["c1"], design["c2"], 1 / trim.F_CLOCK,
                            [(r, c, lag) for r, c in corner_scales()])


def trimmed(blocks, nominal, table=None):
    """Bandwidth and phase margin at every N after the trim replayed from quantised counts with
    SEEDS seeded fb phases, with Kpd as measured and at the ends of its measured spread (design
    review R2): A's slope at its zero and within the static phase limit of it, and B's."""
    results = {}
    offset = static_phase_limit()
    for n in sorted(blocks["lock"]):
        point = blocks["lock"][n]
        kpd = trim.kpd_at(blocks["sampler"], n)
        ends = trim.kpd_ends(blocks["sampler"], n, offset)
        untrimmed = trim.loop_at(blocks, n, UNTRIMMED_CODE)
        cases = []
        for k in range(SEEDS):
            difference, code = trim.replay(n, point["f_low_hz"], point["f_high_hz"],
                                           seed=1000 * n + k, table=table)
            for kpd_case in (ends[0], kpd, ends[1]):
                p = trim.loop_at(blocks, n, code, kpd_case)
                cases.append({"seed": k, "difference": difference, "code": code,
                              "kpd": kpd_case, "product": p.gain / nominal,
                              "bandwidth_hz": loop.bandwidth(p),
                              "margin_deg": loop.phase_margin(p)})
        measured = [c for c in cases if c["kpd"] == kpd]
        codes = [c["code"] for c in measured]
        results[n] = {"kpd": kpd, "kpd_ends": ends, "untrimmed": untrimmed.gain / nominal,
                      "untrimmed_bandwidth_hz": loop.bandwidth(untrimmed),
                      "untrimmed_margin_deg": loop.phase_margin(untrimmed),
                      "cases": cases, "code": max(set(codes), key=codes.count),
                      "codes": sorted(set(codes)),
                      "differences": sorted({c["difference"] for c in cases}),
                      "trimmed_min": min(c["product"] for c in measured),
                      "trimmed_max": max(c["product"] for c in measured),
                      "bw_min_hz": min(c["bandwidth_hz"] for c in cases),
                      "bw_max_hz": max(c["bandwidth_hz"] for c in cases),
                      "pm_min_deg": min(c["margin_deg"] for c in cases)}
    return results


def noise_sources(blocks, n, p):
    """Spectra of every source for the loop P at N: {source: (f, spectrum)}, in the units
    noise.output_noise takes. The ring and the pump were measured at one N; the ring's phase noise
    is scaled to N by (N / N_measured)^2, as a ring's phase noise at a fixed power grows with f^2.
    The reference shares are ck's edge timing noise, the same at every N."""
    measured = blocks["noise"]
    n_ring = int(measured["ratio"])
    isf = measured["ring_isf"]
    ring = measured["ring_noise"]
    shared = set(ring["shared"])
    s_ring = noise.ring_phase_noise(NOISE_GRID, isf["phase_rad"], isf["isf_rad_per_c"],
                                    isf["bias_phase_rad"], ring["frequency_hz"],
                                    ring["device_psd"], ring["device_transfer"],
                                    n_ring * trim.F_CLOCK, shared)
    s_ring = s_ring * (n / n_ring) ** 2
    flat = np.ones_like(NOISE_GRID)
    hold = p.t_ref / 2
    # Scale the pump's noise to this code as its mirrors scale Gm: (Gm / Gm_measured)^2
    pump_scale = (p.gm / blocks["gm_s"][int(measured["pump"]["code"])]) ** 2
    spectra = {
        "ring": (NOISE_GRID, s_ring),
        "resistor": (NOISE_GRID, noise.resistor_noise(p.r, blocks["temp"]) * flat),
        "sampler": (NOISE_GRID, noise.sampled_noise(measured["sampler"]["variance_v2"], hold)
                    * flat),
        "pump": (np.asarray(measured["pump"]["frequency_hz"]),
                 np.asarray(measured["pump"]["psd_a2_per_hz"]) * pump_scale),
    }
    spectra.update(noise.reference_spectra(measured.get("reference"), p.n / p.t_ref,
                                           NOISE_GRID))
    return spectra


def jitter(blocks, results):
    """RMS jitter in s by source at every N, at the N's most frequent trimmed code."""
    out = {}
    for n, r in results.items():
        p = trim.loop_at(blocks, n, r["code"])
        out[n] = noise.jitter_by_source(p, noise_sources(blocks, n, p))
    return out


def report(blocks, table=None):
    """The model's figures at this corner as (name, value, format) lines."""
    low, high, nominal = nominal_gain(blocks)
    lines = [("gain_nominal_per_us", nominal / 1e6, "%.4f"),
             ("gain_window_low", low / nominal, "%.4f"),
             ("gain_window_high", high / nominal, "%.4f")]
    results = trimmed(blocks, nominal, table)
    for n, r in results.items():
        lines += [("product_untrimmed_n%d" % n, r["untrimmed"], "%.4f"),
                  ("product_trimmed_min_n%d" % n, r["trimmed_min"], "%.4f"),
                  ("product_trimmed_max_n%d" % n, r["trimmed_max"], "%.4f"),
                  ("code_n%d" % n, r["code"], "%d"),
                  ("code_min_n%d" % n, min(r["codes"]), "%d"),
                  ("code_max_n%d" % n, max(r["codes"]), "%d"),
                  ("difference_min_n%d" % n, min(r["differences"]), "%d"),
                  ("difference_max_n%d" % n, max(r["differences"]), "%d"),
                  ("kpd_low_n%d_v_per_rad" % n, r["kpd_ends"][0], "%.4f"),
                  ("kpd_high_n%d_v_per_rad" % n, r["kpd_ends"][1], "%.4f"),
                  ("bw_untrimmed_n%d_mhz" % n, r["untrimmed_bandwidth_hz"] / 1e6, "%.3f"),
                  ("pm_untrimmed_n%d_deg" % n, r["untrimmed_margin_deg"], "%.2f"),
                  ("bw_min_n%d_mhz" % n, r["bw_min_hz"] / 1e6, "%.3f"),
                  ("bw_max_n%d_mhz" % n, r["bw_max_hz"] / 1e6, "%.3f"),
                  ("pm_min_n%d_deg" % n, r["pm_min_deg"], "%.2f")]
    lines += [("bw_min_mhz", min(r["bw_min_hz"] for r in results.values()) / 1e6, "%.3f"),
              ("bw_max_mhz", max(r["bw_max_hz"] for r in results.values()) / 1e6, "%.3f"),
              ("pm_min_deg", min(r["pm_min_deg"] for r in results.values()), "%.2f")]
    if "noise" in blocks:
        by_n = jitter(blocks, results)
        for n, parts in by_n.items():
            for source, value in parts.items():
                lines.append(("jitter_%s_n%d_ps" % (source, n), value * 1e12, "%.4f"))
        lines.append(("jitter_ps", max(p["total"] for p in by_n.values()) * 1e12, "%.4f"))
    return lines


def print_report(lines):
    """Print the lines as name = value, with a note before the first jitter line that it is an
    estimate."""
    noted = False
    for name, value, form in lines:
        if name.startswith("jitter_") and not noted:
            print("progress: %s" % noise.ESTIMATE, flush=True)
            noted = True
        print(("%s = " + form) % (name, value), flush=True)
