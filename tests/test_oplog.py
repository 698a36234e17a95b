from betdll import oplog

LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node a

Note: Dynamic gmin stepping completed
Warning: singular matrix:  check node b
"""


def test_warnings_ahead_of_the_completed_stepping_go_and_later_ones_stay():
    cleared = oplog.stepping_cleared(LOG)
    assert "node a" not in cleared and "node b" in cleared


def test_a_log_without_a_completed_stepping_is_unchanged():
    text = LOG.replace("Note: Dynamic gmin stepping completed\n", "Warning: Dynamic gmin stepping failed\n")
    assert oplog.stepping_cleared(text) == text


def test_only_up_to_the_last_completed_stepping_is_cleared():
    text = LOG + "Note: Starting source stepping\nWarning: singular matrix:  check node c\nNote: Source stepping completed\n"
    cleared = oplog.stepping_cleared(text)
    assert "node a" not in cleared and "node b" not in cleared and "node c" not in cleared
