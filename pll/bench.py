import numbers
import resource
import sys
import time

from pll import blocks

USAGE = "usage: python3 -m pll.bench blocks|loop|margins|ripple"


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def show(figures):
    for name, value in figures.items():
        if isinstance(value, numbers.Integral):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("blocks", "loop", "margins", "ripple"):
        print(USAGE, file=sys.stderr)
        return 2

    if arguments[0] == "margins":
        try:
            show(blocks.margin_figures())
        except (RuntimeError, ValueError, KeyError) as error:
            print(f"margins failed: {type(error).__name__}: {error}", file=sys.stderr)
            print(f"cpu_s = {cpu_seconds():.1f}")
            return 1
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 0

    # the loop and ripple benches take only the small-signal figures that the loop deck needs, and the
    # loop bench the area run of the model's large-signal path besides
    try:
        figures = blocks.measure_all(loop=arguments[0] in ("loop", "ripple"), areas=arguments[0] == "loop")
    except blocks.BlockFailure as failure:
        show(failure.figures)
        for line in failure.failures:
            print(f"blocks failed: {line}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    except (RuntimeError, ValueError) as error:
        print(f"blocks failed: {error}", file=sys.stderr)
        return 1
    show(figures)

    if arguments[0] in ("loop", "ripple"):
        # imported here so that the blocks bench runs while the loop code is missing or broken
        try:
            if arguments[0] == "loop":
                from pll import loop
                show(loop.run(figures))
            else:
                from pll import ripple
                show(ripple.run(figures))
        except Exception as error:
            print(f"{arguments[0]} failed: {type(error).__name__}: {error}", file=sys.stderr)
            print(f"cpu_s = {cpu_seconds():.1f}")
            return 1

    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
