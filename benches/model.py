import sys

import numpy as np

from extraction import LEVEL_RELTOL, extract, run_folder, run_record

from elvane.extract import HOLD, PERIOD, level_schedule, settled_levels
from elvane.inband import inband_dbfs
from elvane.model import run_codes, run_inband, write_parameters
from elvane.post import report

LOAD_OHMS = 100.0


def print_elements(elements):
    for index, element in enumerate(elements):
        print(f"element{index}_current_ua = {element['current'] * 1e6:.5f}")
        print(f"element{index}_q_rise_fc = {element['q_rise'] * 1e15:.4f}")
        print(f"element{index}_q_fall_fc = {element['q_fall'] * 1e15:.4f}")
        print(f"element{index}_q_sum_fc = {(element['q_rise'] + element['q_fall']) * 1e15:.4f}")
        print(f"element{index}_b_fc_per_v = {element['b'] * 1e15:.3f}")
        print(f"element{index}_fit_residual_fc = {element['residual'] * 1e15:.4f}")
    q_sum = [element["q_rise"] + element["q_fall"] for element in elements]
    currents = np.array([element["current"] for element in elements])
    print(f"q_sum_mean_fc = {np.mean(q_sum) * 1e15:.4f}")
    print(f"q_sum_spread_fc = {np.std(q_sum) * 1e15:.4f}")
    print(f"b_mean_fc_per_v = {np.mean([element['b'] for element in elements]) * 1e15:.3f}")
    print(f"current_sum_ua = {currents.sum() * 1e6:.4f}")
    print(f"current_sigma_pct = {100 * np.std(currents) / np.mean(currents):.4f}")


def extracted_parameters(folder, figure):
    elements = extract(folder)
    if elements is None:
        report(figure, None, "the element currents do not add up to within 25% of 400 uA, or a toggle step is off")
        return None, None
    parameters = folder / "parameters.txt"
    write_parameters(parameters, PERIOD, LOAD_OHMS, elements,
                     comments=["element currents at dc and charges from toggles against two backgrounds"])
    print_elements(elements)
    return elements, parameters


def main():
    folder = run_folder()
    elements, parameters = extracted_parameters(folder, "level_error_pct")
    if elements is None:
        return

    # the nine thermometer codes held on the transistors, then on the model
    schedule = level_schedule()
    record = run_record(folder, "elvane held levels", schedule, "levels", LEVEL_RELTOL)
    codes, transistors = settled_levels(record, schedule)
    model = run_codes(parameters, folder, codes, HOLD)[:, -1]

    full_scale = sum(element["current"] for element in elements)
    for level, (transistor, modelled) in enumerate(zip(transistors, model)):
        print(f"level{level}_transistor_ua = {transistor * 1e6:.4f}")
        print(f"level{level}_model_ua = {modelled * 1e6:.4f}")
    print(f"level_error_pct = {100 * np.max(np.abs(model - transistors)) / full_scale:.6g}")

    # the in-band error of the nominal elements, from their charges alone
    levels, currents, _ = run_inband(parameters, folder)
    report("inband_nominal_dbfs", inband_dbfs(levels, currents),
           "the fitted step is not within 25% of 100 uA a level, or the record holds too few levels")


if __name__ == "__main__":
    sys.exit(main())
