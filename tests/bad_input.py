"""Bad-input tests that the layout checks share: a test module subclasses these with its own check.

A subclass named Test* sets the attributes that the mixins it takes read:
  check       the check run in-process (case_files.in_process), as staticmethod(check)
  layouts     the check's case module, with write, write_empty and write_garbled
  good        a case of that module that the check can read
  unreadable  the closing line for one layout that cannot be read
  name        the check's name at the start of its closing line
  script      the check's module, and measured, the name of its function that measures one layout
"""
import pytest


class UnreadableLayout:
    @pytest.mark.parametrize("index", [0, 1], ids=["random", "truncated"])
    def test_garbled_layout(self, tmp_path, index):
        path = self.layouts.write_garbled(self.layouts.write(self.good, tmp_path), tmp_path)[index]
        code, lines = self.check(path)
        assert code == 1, lines
        assert lines[0].startswith(f"{path}: cannot be read as GDS: ")
        assert lines[-1] == self.unreadable

    @pytest.mark.parametrize("index, reason", [(0, "empty layout"), (1, "empty layout"),
                                               (2, "cannot be read as GDS: ")],
                             ids=["no_cells", "empty_top", "zero_bytes"])
    def test_empty_layout(self, tmp_path, index, reason):
        path = self.layouts.write_empty(tmp_path)[index]
        code, lines = self.check(path)
        assert code == 1, lines
        assert lines[0].startswith(f"{path}: {reason}")
        assert lines[-1] == self.unreadable

    def test_missing_file(self, tmp_path):
        code, lines = self.check(tmp_path / "missing.gds")
        assert code == 1, lines
        assert lines == [f"{tmp_path / 'missing.gds'}: no such file", self.unreadable]


class NoArguments:
    def test_no_arguments(self):
        code, lines = self.check()
        assert code == 1, lines
        assert lines[0].startswith("usage: ")
        assert lines[-1] == f"{self.name}: fail, no layout given"


class BrokenMeasurement:
    def test_exception_fails(self, tmp_path, monkeypatch):
        def broken(*arguments):
            raise ValueError("broken measurement")

        monkeypatch.setattr(self.script, self.measured, broken)
        code, lines = self.check(self.layouts.write(self.good, tmp_path))
        assert code == 1
        assert lines[-1] == f"{self.name}: fail, ValueError: broken measurement"
