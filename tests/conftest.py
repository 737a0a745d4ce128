from gavrel.spice import runner


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_line(f"ngspice runs: {runner.started}")
