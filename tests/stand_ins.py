# Stand-in programs for the tests
import stat


def fake_ngspice(folder, body):
    """A shell script named ngspice in folder that runs body."""
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(program)
