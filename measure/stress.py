"""Terminal voltage stress of transistors"""

from dataclasses import dataclass

import numpy as np

from measure.errors import MeasurementError


@dataclass
class Peak:
    value: float
    device: str
    pair: str


def net_wave(waves, net):
    """Waveform of a flat net; ground is zero."""
    if net == "0":
        length = len(next(iter(waves.values())))
        return np.zeros(length)
    if net not in waves:
        raise MeasurementError(f"no waveform for net {net}")
    return np.asarray(waves[net], dtype=float)


def peak_magnitude(time, signal):
    """Largest |signal|, each local peak refined by a parabola through its three samples.

    The refinement never lowers a sample's value. It is capped at half the
    drop to the lower neighbour, so that a tiny solver step beside a peak
    cannot extrapolate it; a sine needs at most an eighth.
    """
    time = np.asarray(time, dtype=float)
    magnitude = np.abs(np.asarray(signal, dtype=float))
    if magnitude.size != time.size or magnitude.size == 0:
        raise MeasurementError("a peak needs a signal on the time grid")
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("the signal holds non-finite values")
    peak = float(np.max(magnitude))
    if magnitude.size < 3:
        return peak

    # find the local peaks inside the run
    left, middle, right = magnitude[:-2], magnitude[1:-1], magnitude[2:]
    inside = (middle >= left) & (middle >= right) & ((middle > left) | (middle > right))
    if not np.any(inside):
        return peak
    before = (time[:-2] - time[1:-1])[inside]
    after = (time[2:] - time[1:-1])[inside]
    y0, y1, y2 = left[inside], middle[inside], right[inside]

    # fit y1 + c1 x + c2 x^2 through the three samples, x from the middle one
    slope0 = (y0 - y1) / before
    slope2 = (y2 - y1) / after
    curvature = (slope0 - slope2) / (before - after)
    linear = slope0 - curvature * before
    concave = curvature < 0
    rise = np.zeros_like(y1)
    rise[concave] = -linear[concave] ** 2 / (4 * curvature[concave])

    # cap each rise, then take the largest peak
    rise = np.clip(rise, 0.0, 0.5 * (y1 - np.minimum(y0, y2)))
    return max(peak, float(np.max(y1 + rise)))


def terminal_peaks(device, waves):
    """Peak |Vgs|, |Vgd| and |Vds| of one transistor, refined between samples."""
    if "time" not in waves:
        raise MeasurementError("the waves hold no time")
    time = waves["time"]
    drain = net_wave(waves, device.terminals["d"])
    gate = net_wave(waves, device.terminals["g"])
    source = net_wave(waves, device.terminals["s"])
    return {
        "vgs": peak_magnitude(time, gate - source),
        "vgd": peak_magnitude(time, gate - drain),
        "vds": peak_magnitude(time, drain - source),
    }


def worst_stress(devices, waves):
    """Largest terminal peak of each device class (lv, hv)."""
    if not devices:
        raise MeasurementError("no transistors to scan")
    worst = {}
    for device in devices:
        for pair, value in terminal_peaks(device, waves).items():
            best = worst.get(device.kind)
            if best is None or value > best.value:
                worst[device.kind] = Peak(value, device.path, pair)
    return worst


def stress_figures(devices, waves):
    """Figures vpeak_lv_v and vpeak_hv_v; both classes must be present."""
    worst = worst_stress(devices, waves)
    figures = {}
    for kind in ("lv", "hv"):
        if kind not in worst:
            raise MeasurementError(f"no {kind} transistor in the simulated netlist")
        print(f"worst {kind}: {worst[kind].device} {worst[kind].pair} {worst[kind].value:.3f} V", flush=True)
        figures[f"vpeak_{kind}_v"] = worst[kind].value
    return figures


def junction_forward_peak(devices, isolation_boxes, waves):
    """Largest forward bias of any bulk junction (negative when all stay reversed).

    An isolation box is (p-well, deep n-well, substrate).
    """
    worst = Peak(-np.inf, "", "")
    for device in devices:
        terminal = {name: net_wave(waves, net) for name, net in device.terminals.items()}
        sign = 1.0 if device.polarity == "n" else -1.0
        for side in ("s", "d"):
            value = float(np.max(sign * (terminal["b"] - terminal[side])))
            if value > worst.value:
                worst = Peak(value, device.path, f"b{side}")
    for box in isolation_boxes:
        well, deep, substrate = (net_wave(waves, net) for net in box.nets[:3])
        for pair, value in (("pwell-dnw", np.max(well - deep)), ("sub-dnw", np.max(substrate - deep))):
            if value > worst.value:
                worst = Peak(float(value), box.name, pair)
    if not np.isfinite(worst.value):
        raise MeasurementError("no junctions to scan")
    return worst


def stack_share(devices, waves, end_a, end_b):
    """Largest share of the peak swing across a two-device stack held by one device.

    The stack is found from the netlist: lv channels from end_a to a middle
    net and from there to end_b, on the wiring's nets where an extraction put
    series resistance at the terminals. 0.5 is an even split.
    """
    def channel(device):
        return {device.wire_terminals["d"], device.wire_terminals["s"]}

    from_a = {net for device in devices for net in channel(device) if end_a in channel(device)} - {end_a}
    from_b = {net for device in devices for net in channel(device) if end_b in channel(device)} - {end_b}
    middles = sorted(from_a & from_b)
    if len(middles) != 1:
        raise MeasurementError(f"expected one middle net between {end_a} and {end_b}, found {middles}")
    middle = middles[0]
    swing_a = float(np.max(np.abs(net_wave(waves, end_a) - net_wave(waves, middle))))
    swing_b = float(np.max(np.abs(net_wave(waves, middle) - net_wave(waves, end_b))))
    if swing_a + swing_b <= 0:
        raise MeasurementError("no swing across the stack")
    return max(swing_a, swing_b) / (swing_a + swing_b)


def rating_figures(devices, isolation_boxes, waves, prefix=""):
    """Device stress figures, with the junction forward bias and the deep n-wells printed beside them.

    Returns vpeak_lv_v, vpeak_hv_v, junction_forward_v (any bulk or isolation junction) and
    well_forward_v (a deep n-well below the substrate), each name led by prefix. The kit's isolbox
    model is made for reverse bias, and ngspice stops with "timestep too small" once a deep n-well
    to substrate junction conducts, so the sweeps stop at well_forward_v.
    """
    figures = {f"{prefix}{name}": value for name, value in stress_figures(devices, waves).items()}

    # bulk and isolation junctions
    junction = junction_forward_peak(devices, isolation_boxes, waves)
    print(f"largest forward bias: {junction.device} {junction.pair} {junction.value:.3f} V", flush=True)
    figures[f"{prefix}junction_forward_v"] = junction.value

    # deep n-well of each isolated well, and its junction to the substrate
    if not isolation_boxes:
        raise MeasurementError("no isolation boxes to scan")
    worst = Peak(-np.inf, "", "sub-dnw")
    for box in isolation_boxes:
        deep = net_wave(waves, box.nets[1])
        print(f"deep n-well of {box.name}: {np.min(deep):.3f} to {np.max(deep):.3f} V", flush=True)
        forward = float(np.max(net_wave(waves, box.nets[2]) - deep))
        if forward > worst.value:
            worst = Peak(forward, box.name, "sub-dnw")
    print(f"largest deep n-well to substrate forward bias: {worst.device} {worst.value:.3f} V", flush=True)
    figures[f"{prefix}well_forward_v"] = worst.value
    return figures
