from pathlib import Path
from xml.etree import ElementTree

UNKNOWN_PREFIX = "unknown outputs: "


class ResultsError(ValueError):
    pass


def read_testcases(path):
    """Testcase elements of a cocotb results file by name."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as exc:
        raise ResultsError(f"results file {path} is not readable XML: {exc}") from exc
    if root.tag not in ("testsuites", "testsuite"):
        raise ResultsError(f"results file {path} holds <{root.tag}>, not test suites")

    cases = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"results file {path} has a testcase without a name")
        cases.setdefault(name, []).append(case)
    return cases


def ran(case):
    return case.find("skipped") is None


def failed(case):
    return case.find("failure") is not None or case.find("error") is not None


def case_results(path, names):
    """1 for each named case that failed, 0 for one that passed, None for one that did not run.

    A case that appears twice is judged by its worst run.
    """
    cases = read_testcases(path)
    results = {}
    for name in names:
        runs = [case for case in cases.get(name, []) if ran(case)]
        results[name] = max(int(failed(case)) for case in runs) if runs else None
    return results


def failure_messages(case):
    messages = []
    for element in list(case.iter("failure")) + list(case.iter("error")):
        message = element.get("error_msg") or element.get("message") or element.text or ""
        messages.append(message)
    return messages


def unknown_outputs(path, names):
    """Outputs that the named reset cases found unknown, from their failure messages."""
    cases = read_testcases(path)
    outputs = set()
    for name in names:
        for case in cases.get(name, []):
            for message in failure_messages(case):
                first_line = message.strip().splitlines()[0] if message.strip() else ""
                if first_line.startswith(UNKNOWN_PREFIX):
                    outputs.update(item.strip() for item in first_line[len(UNKNOWN_PREFIX):].split(","))
    outputs.discard("")
    return outputs
