import sys


def run(main):
    """Runs a command's main and turns an expected failure into one line on stderr and exit 1."""
    try:
        sys.exit(main())
    except (ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
