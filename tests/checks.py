"""Helpers shared by the known-answer tests"""


def expect_failure(label, action, kinds=(RuntimeError,), indent="  "):
    """Run action, which must raise one of kinds, and print what it raised."""
    try:
        action()
    except kinds as error:
        print(f"{indent}{label}: failed as it must ({error})")
        return
    raise AssertionError(f"{label}: passed, but must fail")


class Checklist:
    """Named checks that print as they run and are counted at the end."""

    def __init__(self, prefix, errors):
        self.prefix = prefix
        self.errors = errors
        self.failures = []

    def check(self, name, condition, detail=""):
        print(f"{self.prefix}: {'ok  ' if condition else 'FAIL'} {name}" + (f" ({detail})" if detail else ""),
              flush=True)
        if not condition:
            self.failures.append(name)

    def fails(self, name, action, errors=None):
        """Check that action raises one of errors (the list's own by default)."""
        try:
            action()
        except errors or self.errors as error:
            self.check(name, True, str(error))
        else:
            self.check(name, False, "no error raised")
