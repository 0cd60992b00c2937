# Bunif4 calibration bench: the engine on the model from reset, judged on both cores' AC, for corners and samples

import sys

from bunif import measure, model, model4, spice


def main():
    context = spice.environment()
    _, _, _, _, _, figures = model4.calibrated(context, context["dir"])
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"calibration4 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
