import numpy as np

NS = 1e-9
PERIOD = 100 * NS
CODE_BITS = 6


def trial_codes(target):
    """Codes that the search tries for a fractional target code, bit 5 first, and the final code."""
    code = 0
    codes = []
    for bit in reversed(range(CODE_BITS)):
        trial = code | 1 << bit
        codes.append(trial)
        if trial <= target:
            code = trial
    return codes, code


def sar_columns(time, supply, release, target, taus, start=0.5, step=5e-3, period=PERIOD):
    """Code lines, strobe and a VG1 that settles with one pole toward start + step * code.

    taus holds one time constant a trial, bit 5 first. Returns the columns and, per bit from 5
    down, VG1's exact remaining error 2 ns before strobe rises.
    """
    codes, final = trial_codes(target)
    sets = release + period * (2 + 5 * np.arange(CODE_BITS))
    sets[0] = time[0]
    rises = release + period * (6 + 5 * np.arange(CODE_BITS))

    code_now = np.full(len(time), codes[0])
    for position in range(1, CODE_BITS):
        code_now[time >= sets[position]] = codes[position]
    code_now[time >= rises[-1] + period] = final

    # 2 ns edges that pass half the supply exactly at each edge's instant
    strobe = np.zeros(len(time))
    for rise in rises:
        strobe += np.clip((time - rise) / (2 * NS) + 0.5, 0, 1) - np.clip((time - rise - period) / (2 * NS) + 0.5, 0, 1)

    # each trial starts from wherever the one before left VG1
    vg1 = np.full(len(time), start + step * codes[0])
    remaining = []
    level = start + step * codes[0]
    for position in range(CODE_BITS):
        target_level = start + step * codes[position]
        begin = sets[position]
        end = sets[position + 1] if position + 1 < CODE_BITS else rises[-1] + period
        inside = (time >= begin) & (time < end)
        vg1[inside] = target_level + (level - target_level) * np.exp(-(time[inside] - begin) / taus[position])
        remaining.append((level - target_level) * np.exp(-(rises[position] - 2 * NS - begin) / taus[position]))
        level = target_level + (level - target_level) * np.exp(-(end - begin) / taus[position])
    after = time >= rises[-1] + period
    vg1[after] = start + step * final

    columns = {f"code{bit}": supply * ((code_now >> bit) & 1) for bit in reversed(range(CODE_BITS))}
    columns["strobe"] = supply * strobe
    columns["vg1"] = vg1
    return columns, remaining
