def pytest_terminal_summary(terminalreporter):
    from test_lecture import FINDINGS

    terminalreporter.section("kit against Lecture 03: Layout")
    if not FINDINGS:
        terminalreporter.write_line("no finding (or the comparison did not run)")
    for line in FINDINGS:
        terminalreporter.write_line(line)
