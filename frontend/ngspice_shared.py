import ctypes
import ctypes.util
import re
import shutil
from pathlib import Path

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Unable to open|^Undefined parameter|could not find a valid modelname|"
                     r"Too (few|many) parameters", re.I)


class SimulationError(RuntimeError):
    pass


def library_path():
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    binary = shutil.which("ngspice")
    if binary:
        for name in ("libngspice.so", "libngspice.so.0"):
            candidate = Path(binary).resolve().parent.parent / "lib" / name
            if candidate.exists():
                return str(candidate)
    raise SimulationError("libngspice is not installed")


class NgSpice:
    """One ngspice process in this Python process, so that one mismatch draw serves every analysis."""

    def __init__(self, log):
        self.log = log
        self.lines = []
        self.library = ctypes.CDLL(library_path())
        self._callbacks = (SEND_CHAR(self._output), SEND_STAT(lambda *_: 0), CONTROLLED_EXIT(self._exit))
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)

    def _output(self, text, _id, _user):
        line = text.decode(errors="replace")
        line = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.lines.append(f"Error: ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Run one command; any error line that it prints raises."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused: {text}")
        failures = [line for line in self.lines[start:] if FAILURE.search(line)]
        if failures:
            raise SimulationError(f"{text}: {failures[0].strip()}")
        return self.lines[start:]
