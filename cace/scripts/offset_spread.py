# ------------------------------------------------------------------------------
# offset_spread.py : abs(mean) + 3 sigma of the peak offset
# ------------------------------------------------------------------------------

import statistics


def postprocess(results, conditions):
    """CACE's hook after the samples of one corner: the spread of their peak offsets."""
    values = results["peak_offset"]
    if len(values) < 2:
        raise ValueError(f"the offset spread needs 2 samples or more, not {len(values)}")
    return {"peak_offset_3sigma": [abs(statistics.fmean(values)) + 3 * statistics.stdev(values)]}
