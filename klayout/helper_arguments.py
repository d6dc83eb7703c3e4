"""The command line of the helpers under klayout/ that hop::device runs: words NAME=VALUE."""
import sys


def key_values(names, fail):
    """The arguments by name. A word that is not one of NAMES with its = goes to fail, which
    stops the helper."""
    found = {}
    for word in sys.argv[1:]:
        key, equals, value = word.partition("=")
        if not equals or key not in names:
            allowed = ", ".join(f"{name}=" for name in names[:-1]) + f" or {names[-1]}="
            fail("argument '%s' is not %s" % (word, allowed))
        found[key] = value
    return found
