#!/usr/bin/env python3
"""Noise of the pair readings at the test pins, and the die files that it gets refused"""

import os
import re
import resource
import sys
import zlib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import reading_noise as rn  # noqa: E402
import testpath as tp  # noqa: E402

sys.path.insert(0, tp.ROOT)
from azo_reflect.readings import METER_ACCURACY, ReadingError, read_readings  # noqa: E402

# Die files drawn at each corner
FILES = 400
TONE_DBM = -10


def deck(env, pad):
    """The whole top in test mode with the tone off, one pair selected after another."""
    vdd = float(env["vdd"])
    lines = [
        "* azo noise: TP_P minus TP_N with each pair selected, tone off",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {pad[0]}",
        *tp.wrappers(),
        f".include {tp.ROOT}/ip/azo_top.spice",
        "xtop rfin rfout tone iref sw_test det_en sel3 sel4 sel5 sel6 tp_p tp_n vdd 0 azo_top",
        "vdd vdd 0 {vdd}",
        "* reference current from the quiet bench supply",
        "vref vref 0 {vdd}",
        "iref vref iref 100u",
        "riref vref iref 1meg",
        "* antenna, output and tone in 50 ohm",
        "rant rfin 0 50",
        "rout rfout 0 50",
        "vtone tsrc 0 dc 0 ac 1",
        "rtone tsrc tone 50",
    ]
    lines += tp.pins(pad[1])
    lines.append("* controls through 50 ohm, test mode")
    for name in ("sw_test", "det_en", "sel3", "sel4", "sel5", "sel6"):
        level = vdd if name in ("sw_test", "det_en") else 0.0
        lines += [f"vc_{name} c_{name} 0 {level:g}", f"r_{name} c_{name} {name} 50"]
    lines.append(".control")
    for pair in rn.PAIRS:
        for other in rn.PAIRS:
            lines.append(f"alter vc_sel{other} = {vdd if other == pair else 0.0:g}")
        lines += rn.noise_commands(pair, f"spectrum{pair}.dat", "pinp", "pinn")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(text):
    """Tone-off pin difference of each pair, from the operating points."""
    found = {}
    for pair, plus, minus in re.findall(r"^noise_op pair(\d) (\S+) (\S+)$", text, re.M):
        found[int(pair)] = float(plus) - float(minus)
    if sorted(found) != list(rn.PAIRS):
        raise SystemExit(f"noise: operating points found for pairs {sorted(found)}, not {list(rn.PAIRS)}")
    return found


def die_file(path, die, base, noise, meter):
    """One die read as the sort flow says: four passes, each pair read READS times."""
    rows = ["load,tone_dbm,v3,v4,v5,v6,idx3,idx4,idx5,idx6,ref_on3,ref_on4,ref_on5,ref_on6,die"]
    for index, (tone, state) in enumerate(rn.PASSES):
        load = "lna" if state == "test" else "ref"
        flag = "1" if state == "ref" else "0"
        for read in range(rn.READS):
            column = index * rn.READS + read
            volts = [base[pair] + noise[pair][column] + meter[pair][column] for pair in rn.PAIRS]
            rows.append(f"{load},{TONE_DBM if tone == 'on' else ''}," + ",".join(f"{v:.9g}" for v in volts)
                        + ",0,1,2,3," + ",".join([flag] * 4) + f",{die}")
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def refused_share(path, base, matrices, rng, meter_accuracy):
    """Share of FILES drawn die files that azo-reflect's reader refuses, and the first reason."""
    count = len(rn.sort_starts(rn.PAIRS[0]))
    noise = {pair: rn.draws(matrices[pair], FILES, rng) for pair in rn.PAIRS}
    refused, reason = 0, None
    for number in range(FILES):
        meter = {pair: rng.uniform(-meter_accuracy, meter_accuracy, count) for pair in rn.PAIRS}
        die_file(path, f"D{number}", base, {pair: noise[pair][number] for pair in rn.PAIRS}, meter)
        try:
            read_readings(path)
        except ReadingError as error:
            refused += 1
            reason = reason or str(error).split(": ", 1)[-1]
    return 100.0 * refused / FILES, reason


def main():
    env = tp.corner()
    work = env["dir"]
    pad = tp.joined_pad(env["netlist"], work)
    path = os.path.join(work, "noise.sp")
    with open(path, "w") as handle:
        handle.write(deck(env, pad))
    tp.say(f"noise at {env['corner']}: .noise of TP_P minus TP_N for each pair, test mode, tone off")
    text, cpu = tp.run_ngspice(path, os.path.join(work, "noise.log"))
    base = levels(text)

    # Weigh each pair's spectrum by the meter's aperture and the sort flow's timing
    matrices, figures = {}, {}
    for pair in rn.PAIRS:
        freq, density = rn.read_spectrum(os.path.join(work, f"spectrum{pair}.dat"))
        matrices[pair] = rn.covariance(freq, density, rn.sort_starts(pair))
        at = rn.density_at(freq, density, [10.0, 1e3])
        figures[pair] = {
            "noise10_nv": at[0] * 1e9,
            "noise1k_nv": at[1] * 1e9,
            "repeat_rms_uv": rn.difference_rms(freq, density, rn.APERTURE) * 1e6,
            "onoff_rms_uv": rn.difference_rms(freq, density, 2 * rn.PASS_TIME) * 1e6,
        }
        tp.say(f"pair {pair}: " + ", ".join(f"{k} {v:.3g}" for k, v in figures[pair].items()))

    # Read seeded die files with the stated meter and with an exact one
    seed = zlib.crc32(f"noise {os.path.basename(work.rstrip('/'))}".encode())
    rng = np.random.default_rng(seed)
    scratch = os.path.join(work, "die.csv")
    refused, reason = refused_share(scratch, base, matrices, rng, METER_ACCURACY)
    exact, _ = refused_share(scratch, base, matrices, rng, 0.0)
    tp.say(f"{FILES} die files with a meter of +-{METER_ACCURACY * 1e6:g} uV: {refused:g} % refused"
           + (f", for example: {reason}" if reason else ""))

    own = resource.getrusage(resource.RUSAGE_SELF)
    for name in figures[rn.PAIRS[0]]:
        print(f"{name} = {max(f[name] for f in figures.values()):.4g}")
    print(f"refused_pct = {refused:g}")
    print(f"refused_exact_pct = {exact:g}")
    print(f"cpu_s = {cpu + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    main()
