"""The model against bench loop's runs, started as those runs start.

The settling run of bench loop drives the transistor PFD, pump and filter
from a behavioural oscillator and divider chain: a phase integrator fed from
the fitted (VTUNE, frequency) points, joined piecewise linearly, with FDIV
taken straight from that phase. The model is set up alike: the same points
as a curve with no tank model, no divider delay, VTUNE forced at the preset
until FRC is released, and the first REFCK edge placed first_error before
the first FDIV edge.
"""

import copy

import numpy as np

from model.loop import Loop
from model.oscillator import Oscillator
from model.measure import MeasurementError, largest_difference_pct
from model.params import check

RATIO = 32
FORCED_FEEDBACK = 10e-9


def comparison_params(blocks, band, points, varactor_load):
    """Parameter set of the settling run from the block fits and its oscillator points.

    points lists (VTUNE, frequency) of the fitted oscillator, varactor_load
    is the capacitance that the run puts on VTUNE in place of the varactor.
    """
    params = copy.deepcopy(blocks)
    params["filter"]["load"] = params["filter"]["load"] + varactor_load
    params["delays"] = dict(reference=params["delays"]["reference"], feedback=0.0, logic=0.0, count=0.0)
    volts, frequencies = zip(*sorted(points))
    params["oscillator"] = dict(bands={str(band): dict(vtune=list(volts), frequency=list(frequencies))})
    return check(params)


def _feedback_edges(transitions):
    return np.array([time for time, level in transitions if level == 1])


def edge_errors(params, band, icp, vtune, first_error, release_after, cycles, reference_hz=200e6):
    """FDIV minus REFCK at the first cycles REFCK edges after the pump is free.

    The filter starts at vtune. With release_after given, the pump is parked
    and VTUNE forced (FSEL 00) from the start, an FDIV edge falls at 10 ns,
    the first REFCK edge first_error before it (first_error is FDIV minus
    REFCK, as the errors are), and FRC is released release_after that REFCK
    edge, as in the settling run. With release_after None, FRC is low
    throughout and REF starts with the first FDIV edge, as in the transistor
    run started in lock.
    """
    if not cycles >= 1:
        raise ValueError("need one cycle or more")
    delay = params["delays"]["reference"]
    forced = release_after is not None
    controls = dict(band=band, icp=icp, frc=forced, fsel=0, en_bias=True, en_vco=True, en_cp=True)
    frequency = Oscillator(params).frequency(band, vtune)
    # unforced, the first FDIV edge comes twelve oscillator cycles in, with none before it
    first_feedback = FORCED_FEEDBACK if forced else 12.0 / frequency

    def start(reference_phase=0.5):
        loop = Loop(params, reference_hz, vtune=vtune, reference_phase=reference_phase,
                    oscillator_phase=16.0 - frequency * first_feedback)
        loop.set_controls(**controls)
        return loop

    # place an FDIV edge at first_feedback, then the first REF edge against it
    probe = start()
    probe.set_reference(None)
    edges = _feedback_edges(probe.advance(first_feedback + 2e-9))
    if edges.size == 0:
        raise MeasurementError("the model gives no FDIV edge before the first reference edge")
    first_reference = edges[np.argmin(np.abs(edges - first_feedback))] - first_error
    reference_time = first_reference - delay
    if not 0 < reference_time:
        raise MeasurementError("the first reference edge would come before the model starts")
    if reference_time < 1 / reference_hz:
        loop = start(1.0 - reference_time * reference_hz)
    else:
        loop = start()
        loop.set_reference(None)
        loop.advance(reference_time - 0.5 / reference_hz)
        loop.set_reference(reference_hz)
    release = first_reference + (release_after if forced else -1e-12)
    transitions = loop.advance(release)
    loop.set_controls(frc=False)
    stop = release + (cycles + 1.5) / reference_hz
    transitions += loop.advance(stop)
    feedback = _feedback_edges(transitions)
    references = np.array(loop.reference_edges(first_reference - delay, stop)) + delay
    references = references[references > release][:cycles]
    if references.size < cycles:
        raise MeasurementError(f"the model run has {references.size} reference edges after release")
    errors = []
    for edge in references:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) >= 0.5 / reference_hz:
            raise MeasurementError(f"no FDIV edge within half a period of REFCK at {edge * 1e9:.3f} ns")
        errors.append(nearest - edge)
    return np.array(errors)


def model_error_pct(params, band, icp, vtune, first_error, release_after, run_errors, **options):
    """Largest cycle-by-cycle difference of the model from a run's edge errors,
    as a share of the run's largest error, in percent."""
    run_errors = np.asarray(run_errors, dtype=float)
    model = edge_errors(params, band, icp, vtune, first_error, release_after, run_errors.size, **options)
    return largest_difference_pct(model, run_errors), model


def predicted_move(params, band, icp, vtune, first_error, release_after, cycles=10, **options):
    """The model's move of the edge error over the first cycles after release."""
    errors = edge_errors(params, band, icp, vtune, first_error, release_after, cycles, **options)
    return float(errors[-1] - errors[0]), errors
