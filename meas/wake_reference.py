# ==============================================================================
# wake_reference.py  wake figures from Gear copies at 5 ps
# ==============================================================================

from meas import wake

# The copies that flow/wake_integration.tcl writes run Gear at a 5 ps step
# limit without the breakpoint train, and only this module reads them.
GEAR_INTEGRATION = {"method": "gear", "trtol": 7.0, "tick": 0.0}


def main(argv=None):
    return wake.main(argv, GEAR_INTEGRATION, "meas.wake_reference")


if __name__ == "__main__":
    raise SystemExit(main())
