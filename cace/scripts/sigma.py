import math
import statistics


def postprocess(results, conditions):
    values = results.get("copy_mismatch_pct", [])
    if len(values) < 2:
        raise ValueError(f"copy_mismatch_pct has {len(values)} samples, a sigma needs two or more")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"copy_mismatch_pct holds {value}")

    # The sample deviation, as the sign-off's sigma statistic takes it.
    return {"copy_mismatch_sigma_pct": [statistics.stdev(values)]}
