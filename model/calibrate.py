# ----------------------------------------------------------------------------
# calibrate.py   Band search and pump trim on the loop model
# ----------------------------------------------------------------------------
from model.loop import Loop

TRIM_MIN = 8
TRIM_MAX = 16

# An end band is forgiven when vctrl can make up the rest of the count inside
# the lock range. The logic has no voltage, so the reach is 0.15 V beside vmid
# over the 0.10 V tap span, which is 3/2 of dC, scaled to the search window.
REACH_NUMERATOR   = 3
REACH_DENOMINATOR = 2


def count(loop, window):
    return sum(len(loop.cycle()) for _ in range(window))


def wait(loop, cycles):
    for _ in range(cycles):
        loop.cycle()


def divide(k, dc):
    """round(k / dc) as a 5-bit restoring division of 2k + dc by 2 dc, saturating at 31."""
    numerator, divisor, code = 2 * k + dc, 2 * dc, 0
    for bit in reversed(range(5)):
        if numerator >= divisor << bit:
            numerator -= divisor << bit
            code |= 1 << bit
    return 31 if numerator >= divisor else code


def calibrate(params, n, k, w_search=256, w_trim=2048, settle=256, vctrl0=0.0,
              trim_min=TRIM_MIN, trim_max=TRIM_MAX, seed=1):
    loop = Loop(params, seed=seed, vctrl=vctrl0)
    loop.n, loop.trim = n, 16
    loop.pfd_en, loop.cal_en, loop.cal_sel = 0, 1, 0
    counts = {"search": [], "neighbour": {}}

    # band search at vmid
    loop.band = 0
    wait(loop, settle)
    band = 0
    for bit in reversed(range(6)):
        trial = band | (1 << bit)
        loop.band = trial
        found = count(loop, w_search)
        counts["search"].append((trial, found))
        if found >= w_search:
            band = trial

    # neighbour compare
    pair = (band, band + 1) if band < 63 else (62, 63)
    for candidate in pair:
        loop.band = candidate
        counts["neighbour"][candidate] = count(loop, w_search)
    near = {candidate: abs(counts["neighbour"][candidate] - w_search) for candidate in pair}
    band = pair[1] if near[pair[1]] < near[pair[0]] else pair[0]
    final = counts["neighbour"][band]
    step = abs(counts["neighbour"][pair[0]] - counts["neighbour"][pair[1]])
    loop.band = band
    counts["final"] = final

    # pump trim between vlo and vhi
    loop.cal_sel = 1
    wait(loop, settle)
    counts["lo"] = count(loop, w_trim)
    loop.cal_sel = 2
    wait(loop, settle)
    counts["hi"] = count(loop, w_trim)
    dc = counts["hi"] - counts["lo"]

    reasons = []
    if dc <= 0:
        code = 31
        reasons.append("dC is zero")
    else:
        code = divide(k, dc)
        if 63 * dc < 2 * k:
            reasons.append("dC below K/31.5")
    if not trim_min <= code <= trim_max:
        reasons.append(f"code {code} outside {trim_min} to {trim_max}")
    code = min(max(code, trim_min), trim_max)

    # end band and residual count
    error = final - w_search
    wrong_side = (band == 0 and error < 0) or (band == 63 and error > 0)
    if wrong_side:
        reach = REACH_NUMERATOR * max(dc, 0) * w_search
        if REACH_DENOMINATOR * abs(error) * w_trim > reach:
            reasons.append(f"band {band} cannot reach the target")
    elif 2 * abs(error) > step:
        reasons.append("final count more than half a band off")

    # close
    loop.trim = code
    loop.cal_sel = 0
    close_at = loop.time
    wait(loop, settle)
    loop.cal_en, loop.pfd_en = 0, 1

    return {"band": band, "code": code, "cal_fail": int(bool(reasons)), "reasons": reasons,
            "dC": dc, "counts": counts, "close_at": close_at, "start_at": loop.time, "loop": loop}
