import os
import re
import sys

sys.path.insert(0, "tools")
import measure  # noqa: E402


def count(path, name):
    """The one count that a finished Icarus log prints as 'name = N'."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if "$finish called" not in text:
        raise measure.MeasureError(f"{path}: the bench did not finish")
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise measure.MeasureError(f"{path}: {len(values)} values of {name}, expected one")
    if not values[0].isdigit():
        raise measure.MeasureError(f"{path}: {name} '{values[0]}' is not a count")
    return int(values[0])


def main():
    work = os.environ["SIGNOFF_DIR"]
    log = lambda name: os.path.join(work, name + ".log")  # noqa: E731
    print(f"clocks_compared = {count(log('model'), 'compared')}")
    print(f"failures = {count(log('model'), 'failures') + count(log('directed'), 'failures')}")
    print(f"reset_unknowns = {count(log('reset'), 'reset_unknowns') + count(log('directed'), 'reset_unknowns')}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
