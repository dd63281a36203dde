from elvane.post import environment, read_run_file, report
from elvane.startup import startup_us
from elvane.waveform import column

# startup.dat: time (s), isum (A, ip + in), vhi (V, the switch-drive supply)

VHI_NOMINAL = 1.35


def main():
    record = read_run_file("startup.dat")
    ramp_end = float(environment("SIGNOFF_RAMP_US")) * 1e-6
    report(
        "startup_us",
        startup_us(column(record, "time"), column(record, "isum"), ramp_end),
        "the full-scale current did not end within 25% of 400 uA, or was still moving at the end",
    )
    report(
        "drive_startup_us",
        startup_us(column(record, "time"), column(record, "vhi"), ramp_end, nominal=VHI_NOMINAL),
        "vhi did not end within 25% of 1.35 V, or was still moving at the end",
    )


if __name__ == "__main__":
    main()
