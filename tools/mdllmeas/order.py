import math
import re

from .record import MeasureError

CODES = 32
CODE_LINE = re.compile(r"code (\d+): (\S+) ps")


def read_stage_delays(text, codes=CODES):
    """Stage delay of every band code from the stage bench's log, in code order."""
    delays = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Error:"):
            raise MeasureError(f"the bench reported: {line}")
        match = CODE_LINE.fullmatch(line)
        if not match:
            continue
        code = int(match.group(1))
        try:
            delay = float(match.group(2))
        except ValueError:
            raise MeasureError(f"code {code}: delay {match.group(2)!r} is not a number") from None
        if code in delays:
            raise MeasureError(f"code {code} appears twice")
        if not math.isfinite(delay) or delay <= 0:
            raise MeasureError(f"code {code}: delay {delay} ps is not a positive number")
        delays[code] = delay

    missing = [code for code in range(codes) if code not in delays]
    if missing:
        raise MeasureError(f"no delay for code {', '.join(map(str, missing))}")
    extra = sorted(set(delays) - set(range(codes)))
    if extra:
        raise MeasureError(f"code {extra[0]} is outside 0 to {codes - 1}")
    return [delays[code] for code in range(codes)]


def band_order(delays):
    """Count of codes not slower than the code below them, with the least and largest step in %."""
    if len(delays) < 2:
        raise MeasureError("band order needs at least two codes")
    steps = [100 * (upper / lower - 1) for lower, upper in zip(delays, delays[1:])]
    return sum(step <= 0 for step in steps), min(steps), max(steps)
