import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trim import measure, trim_search  # noqa: E402


# the production procedure of benches/trim.py without its check against
# benches/trim_codes.spice, because a crossing's code is the one found here
def main():
    result = trim_search(measure)
    if result is None:
        print("trim: no value, the measured currents are not a working trim curve")
        return
    print(f"trim_code = {result.code}")
    print(f"fs_trimmed_error_pct = {result.trimmed_error_pct:.4f}")
    print(f"fs_untrimmed_error_pct = {result.untrimmed_error_pct:.4f}")


if __name__ == "__main__":
    main()
