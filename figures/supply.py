from .waveform import WaveformError, average

RECEIVE = ["ivhi", "ivmid", "ivdd", "iload"]


def quiescent(ivhi, ivmid, ivdd, iload):
    """Receive current: only what rails deliver counts, with the load taken from VMID first."""
    return max(ivhi, 0.0) + max(ivmid - iload, 0.0) + max(ivdd, 0.0)


def receive(data, start, end):
    if start is None or not start < end:
        raise WaveformError("the averaging window needs a start before its end")
    means = {name: average(data["time"], data[name], start, end) for name in RECEIVE}
    return {
        "iq_ua": quiescent(**means) * 1e6,
        "ivhi_ua": means["ivhi"] * 1e6,
        "ivmid_less_load_ua": (means["ivmid"] - means["iload"]) * 1e6,
        "ivdd_ua": means["ivdd"] * 1e6,
    }
