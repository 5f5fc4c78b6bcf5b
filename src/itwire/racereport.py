class ReportError(Exception):
    pass


def write(summary, out_path, command, commit):
    raise ReportError("the race report is not written yet")
