#!/usr/bin/env python3
import os
import re
import sys

import blockruns
from blockruns import BlockRunError

# each code is held 20 ns and read over its last 16 periods. At tt, ss and ff the pad's UI difference
# over 10 to 20 ns lay within 0.2 ps of 20 to 30 ns, with the sensor started at mid-rail
SETTLE_STOP = 20e-9
START_CODE = 32
SEARCH_RUNS = 8
# sensor gain per code for the first step from code 32, about what the window bench reads at tt
GUESS_MV_PER_CODE = 10.0

# the ss run repeats the search slow and cold, and the ff run fast and hot
CROSSINGS = {"ss": ("cold", -40.0), "ff": ("hot", 110.0)}


def header_at(settings, temp, name):
    with open(settings["header"]) as file:
        text = file.read()
    text, count = re.subn(r"^\.temp .*$", f".temp {temp:g}", text, flags=re.M)
    if count != 1:
        raise BlockRunError(f"{settings['header']} holds {count} .temp lines, expected one")
    path = os.path.join(settings["dir"], f"header_{name}.spice")
    with open(path, "w") as file:
        file.write(text)
    return path


def transfer(settings, prefix):
    text = blockruns.render(settings, "dccsense_dc.sp")
    output = blockruns.ngspice(settings, f"{prefix}_dc", text)
    found = re.search(r"^sense_transfer (\S+) (\S+)$", output, re.M)
    if not found:
        raise BlockRunError(f"{prefix}_dc.log prints no sense_transfer")
    return float(found.group(1)), float(found.group(2))


# what the sensor settles to at one code, the clock means through its dc transfer
def reading(settings, trim, code, gains, prefix):
    figures = blockruns.uiskew(settings, trim, code, prefix=f"{prefix}_{code}", stop=SETTLE_STOP, read_pins=True)
    figures["sense_mv"] = 1e3 * (gains[0] * figures["ckm_mean_v"] - gains[1] * figures["ckmb_mean_v"])
    return figures


def next_code(readings):
    negative = [code for code in readings if readings[code]["sense_mv"] < 0]
    positive = [code for code in readings if readings[code]["sense_mv"] >= 0]
    if negative and positive:
        low, high = max(negative), min(positive)
        if abs(high - low) == 1:
            return None, (min(low, high), max(low, high))
        step = readings[high]["sense_mv"] - readings[low]["sense_mv"]
        guess = low + round(-readings[low]["sense_mv"] / step * (high - low))
        ends = sorted((low, high))
        return min(max(guess, ends[0] + 1), ends[1] - 1), None
    codes = sorted(readings)
    if len(codes) > 1:
        slope = (readings[codes[-1]]["sense_mv"] - readings[codes[0]]["sense_mv"]) / (codes[-1] - codes[0])
    else:
        slope = GUESS_MV_PER_CODE
    last = codes[-1] if positive == [] else codes[0]
    if slope == 0:
        raise BlockRunError(f"the sensor reads the same at codes {codes}")
    guess = round(last - readings[last]["sense_mv"] / slope)
    if guess == last:
        guess += 1 if (readings[last]["sense_mv"] < 0) == (slope > 0) else -1
    if not 0 <= guess <= 63:
        raise BlockRunError(f"the sensor does not change sign between codes 0 and 63 (readings at {codes})")
    return guess, None


def search(settings, name):
    prefix = f"settle_{name}"
    trim = blockruns.zload(settings, os.path.join(settings["dir"], prefix), prefix=f"{prefix}_zload")["trim_nearest_50"]
    gains = transfer(settings, prefix)
    readings, code = {}, START_CODE
    for _ in range(SEARCH_RUNS):
        readings[code] = reading(settings, trim, code, gains, prefix)
        code, bracket = next_code(readings)
        if bracket:
            break
    else:
        raise BlockRunError(f"{name}: no sign change of the sensor within {SEARCH_RUNS} runs (codes {sorted(readings)})")
    below, above = (readings[code] for code in bracket)
    share = -below["sense_mv"] / (above["sense_mv"] - below["sense_mv"])
    return {"trim_code": trim, "zero_code": bracket[0] + share, "code_below": bracket[0], "code_above": bracket[1],
            "sense_below_mv": below["sense_mv"], "sense_above_mv": above["sense_mv"],
            "ui_skew_below_ps": below["ui_skew_ps"], "ui_skew_above_ps": above["ui_skew_ps"],
            "pin_ui_diff_zero_ps": below["pin_ui_diff_ps"] + share * (above["pin_ui_diff_ps"] - below["pin_ui_diff_ps"]),
            "ui_skew_ps": max(below["ui_skew_ps"], above["ui_skew_ps"]), "runs": len(readings)}


def main():
    settings = blockruns.environment()
    figures = search(settings, "nominal")
    crossing = CROSSINGS.get(settings["corner"][:2])
    if crossing:
        name, temp = crossing
        crossed = dict(settings, header=header_at(settings, temp, name))
        figures["crossed_temp"] = temp
        figures.update({f"{key}_crossed": value for key, value in search(crossed, name).items()})
        figures["ui_skew_crossed_ps"] = figures.pop("ui_skew_ps_crossed")
    figures["cpu_seconds"] = blockruns.cpu_seconds()
    blockruns.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, OSError, ValueError) as error:
        print(f"dccsettle: {error}", file=sys.stderr)
        sys.exit(1)
