"""Block runs for the model."""

from vcoadc import model
from vcoadc.core_runs import node_wiring, run_core
from vcoadc.decks import Corner, supply
from vcoadc.feed_runs import run_feed
from vcoadc.sampler_runs import run_samplers
from vcoadc.stage_noise import run_stage_noise, temperature, thermal_jitter


def run_blocks(folder=None, samplers=1):
    """Run the block decks at the environment's corner and return the model's parameters.

    With one sampler the offset and band are that corner's systematic ones,
    used for all four. Four samplers give four draws when the run has mismatch.
    """
    corner = Corner.from_environment(folder)
    vdd = supply()

    # Tune the drawn core and take its node wiring
    points, conductance, capacitance = run_core(corner)
    mid = points[len(points) // 2]
    wiring = node_wiring(corner.netlist.read_text())

    # Run the feed, the samplers and one stage's noise
    feed_vin, feed_vring, response_hz, response = run_feed(corner, points, capacitance)
    found = run_samplers(corner, samplers, mid.crossing, vdd)
    noise, stage_level, trim = run_stage_noise(corner, mid.drive, mid.vring, wiring, mid.frequency)
    bound = thermal_jitter(mid.current * mid.vring, mid.frequency, temperature())

    parameters = model.Parameters(
        feed_vin=feed_vin,
        feed_vring=feed_vring,
        response_hz=response_hz,
        response=response,
        tune_vring=[point.vring for point in points],
        tune_hz=[point.frequency for point in points],
        slew=mid.slew,
        offsets=[threshold.offset for threshold in found],
        jitter=noise / mid.slew,
        bands=[threshold.band for threshold in found],
        notes={
            "ring_conductance_us": conductance * 1e6,
            "ring_capacitance_pf": capacitance * 1e12,
            "ring_power_uw": mid.current * mid.vring * 1e6,
            "node_wiring_ff": wiring * 1e15,
            "crossing_v": mid.crossing,
            "drive_level_v": mid.drive,
            "stage_level_v": stage_level,
            "stage_trim_mv": trim * 1e3,
            "stage_noise_uv": noise * 1e6,
            "jitter_thermal_bound_ps": bound * 1e12,
        } | {f"hysteresis_{k}_mv": (threshold.rising - threshold.falling) * 1e3
             for k, threshold in enumerate(found)},
    )
    model.save(corner.folder / "parameters.json", parameters)
    return parameters
