import sys

import numpy as np

from extraction import run_folder
from model import extracted_parameters

from elvane.extract import working
from elvane.inband import inband_dbfs
from elvane.model import run_inband
from elvane.post import report


def main():
    folder = run_folder()
    reason = "the element currents do not add up to within 25% of 400 uA, or the fitted step is off"
    elements, parameters = extracted_parameters(folder)
    if elements is None or not working(np.array([element["current"] for element in elements])):
        report("inband_dbfs", None, reason)
        return

    # the model in this corner and sample, driven by the modulator and the shaper
    levels, currents = run_inband(parameters, folder)
    report("inband_dbfs", inband_dbfs(levels, currents), reason)


if __name__ == "__main__":
    sys.exit(main())
