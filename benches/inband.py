import sys

from extraction import run_folder
from model import extracted_parameters

from elvane.inband import inband_dbfs
from elvane.model import run_inband
from elvane.post import report


def main():
    folder = run_folder()
    elements, parameters = extracted_parameters(folder, "inband_dbfs")
    if elements is None:
        return

    # the model in this corner and sample, driven by the modulator and the shaper
    levels, currents, transitions = run_inband(parameters, folder)
    report("inband_dbfs", inband_dbfs(levels, currents),
           "the fitted step is not within 25% of 100 uA a level, or the record holds too few levels")
    report("transitions_per_cycle", transitions, "the simulation printed no count")


if __name__ == "__main__":
    sys.exit(main())
