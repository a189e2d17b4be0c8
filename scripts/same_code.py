#!/usr/bin/env python3
"""Compare the trim codes that two startup runs printed, for the recorded run of design review R2."""

import re
import sys


def chosen_code(log_text):
    """The code a startup log printed as 'code = N', which must be a whole number from 0 to 31."""
    found = re.findall(r"(?m)^code\s*=\s*(\S+)\s*$", log_text)
    if len(found) != 1:
        raise ValueError(f"expected one 'code =' line, found {len(found)}")
    value = float(found[0])
    if value != int(value) or not 0 <= value <= 31:
        raise ValueError(f"code {found[0]} is not a 5-bit code")
    return int(value)


def main(arguments):
    if len(arguments) != 2:
        print("usage: same_code.py LOG_FROM_00000 LOG_FROM_11111")
        return 2
    codes = []
    for path in arguments:
        with open(path) as log:
            codes.append(chosen_code(log.read()))
    same = codes[0] == codes[1]
    print(f"code from 00000: {codes[0]:05b}, from 11111: {codes[1]:05b}, {'same' if same else 'different'}")
    return 0 if same else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"same_code.py: {error}")
        sys.exit(2)
