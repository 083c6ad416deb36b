"""The command-line entry point dispatches to every module's main()."""
import importlib

from itsy_slice.cli import COMMANDS, main


def test_every_command_has_a_main():
    for name, (mod, _) in COMMANDS.items():
        assert callable(importlib.import_module(mod).main), name


def test_unknown_command_is_an_error(capsys):
    assert main(["no-such-command"]) == 2
    assert "usage" in capsys.readouterr().out
