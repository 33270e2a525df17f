"""Model bench: block characterisation, then training on the model"""

import sys

import characterise
import lanelib as ll
import modelrun
from lanelib import say
from meas import waves

TRAINED = 0x10


def main():
    corner = ll.Corner()
    params = characterise.characterise(corner)
    result = modelrun.train(params, options=("+dfe",))

    # figures of the rows; a training that ends in a failure status has no training time
    if result["status"] == TRAINED:
        print(f"train_us = {result['train_us']:.3f}")
    else:
        say(f"model: training ended in status 0x{result['status']:02x} after {result['train_us']:.2f} us, "
            "so no training time is printed")
    print(f"lanes_trained = {result['lanes_trained']}")
    print(f"xtalk_loss_pct = {result['xtalk_loss_pct']:.2f}")

    # training outcome and lane 0 at its trained codes
    print(f"status = {result['status']}")
    print(f"train_end_us = {result['train_us']:.3f}")
    print(f"zp = {result['zp']}")
    print(f"zn = {result['zn']}")
    lane = result["lanes"][0]
    print(f"boost_code = {lane['boost']}")
    print(f"delay_code = {lane['delay']}")
    for slicer in ll.SLICERS:
        print(f"threshold_code_{slicer} = {lane[slicer]}")
    for name in ("eye_upper_mv", "eye_lower_mv", "eye_upper_ui", "eye_lower_ui", "eye_quiet_mv",
                 "worst_skew_ui", "margin_ue_mv", "margin_le_mv", "margin_uo_mv", "margin_lo_mv"):
        print(f"{name} = {result[name]:.3f}")
    for name in modelrun.DFE_FIGURES:
        print(f"{name} = {result[name]:.3f}")
    print(f"model_cpu_s = {result['cpu_seconds']:.1f}")
    print(f"cpu_s = {waves.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        say(f"model: FAILED: {failure}")
        say(f"model: {waves.cpu_seconds():.0f} CPU s at the stop")
        sys.exit(1)
