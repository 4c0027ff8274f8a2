"""Real-number model runner"""

import fcntl
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "model_top.sv", ROOT / "model" / "fluxsd_model.sv", ROOT / "rtl" / "decimator.sv")
BUILD = ROOT / "build" / "model"

NAMES = ("a1", "c", "d", "pole1", "pole2", "vref", "offset", "gain_error", "ofs_step_pos", "ofs_step_neg",
         "gain_step_pos", "gain_step_neg", "tau1", "slew1", "active1", "comp_offset", "noise", "seed")
SEED_MAX = 2**31 - 1

FULL_SCALE = 0.5
CLOCK_HZ = 2.56e6
DECIMATION = 128
WORD_WIDTH = 22
WORD_FULL_SCALE = 2**21
OFS_MAX = 31
GAIN_MAX = 15

# Skip four words of a DC reading, three while the sinc3 fills and one while the loop leaves reset.
CYCLES = 4096
SKIP_WORDS = 4


class ModelError(Exception):
    pass


@dataclass
class Run:
    bits: np.ndarray
    words: np.ndarray
    folder: Path


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def _number(name, value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{where}: {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where}: {name} is {value}")
    if name == "seed" and (value != int(value) or not 0 <= value <= SEED_MAX):
        raise ModelError(f"{where}: seed must be an integer from 0 to {SEED_MAX}, not {value}")
    return int(value) if name == "seed" else float(value)


def check_params(params, where="parameters"):
    missing = [name for name in NAMES if name not in params]
    unknown = sorted(set(params) - set(NAMES))
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{where}: unknown {', '.join(unknown)}")
    return {name: _number(name, params[name], where) for name in NAMES}


def write_params(path, params):
    values = check_params(params)
    path = Path(path)
    lines = [f"{name} {values[name]}" if name == "seed" else f"{name} {values[name]:.17g}" for name in NAMES]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file not found")
    params = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a number, got {line.strip()!r}")
        name, text = fields
        if name in params:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {text!r} is not a number") from None
    return check_params(params, str(path))


def code_bits(code, limit):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > limit:
        raise ModelError(f"trim code {code!r} is not an integer from -{limit} to {limit}")
    width = limit.bit_length()
    return ("1" if code >= 0 else "0") + format(abs(int(code)), f"0{width}b")


def ofs_bits(code):
    return code_bits(code, OFS_MAX)


def gain_bits(code):
    return code_bits(code, GAIN_MAX)


def build(sources=SOURCES, directory=BUILD):
    sources = [Path(source).resolve() for source in sources]
    directory = Path(directory)
    binary = directory / "obj" / "model_top"
    command = ["verilator", "--binary", "-j", "1", "--top-module", "model_top",
               "-Mdir", str(directory / "obj"), "-o", "model_top", *map(str, sources)]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"{source}: model source not found")
    directory.mkdir(parents=True, exist_ok=True)

    # Hold a lock while checking and building, because benches at several corners can
    # call this at the same time.
    with open(directory / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stamp = directory / "command"
        newest = max(source.stat().st_mtime for source in sources)
        if (binary.is_file() and binary.stat().st_mtime >= newest and stamp.is_file()
                and stamp.read_text() == " ".join(command)):
            return binary

        # rebuild from scratch
        if shutil.which("verilator") is None:
            raise ModelError("verilator is not on PATH")
        progress(f"building {binary}")
        binary.unlink(missing_ok=True)
        stamp.unlink(missing_ok=True)
        log = directory / "build.log"
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=directory)
        if result.returncode != 0 or not binary.is_file():
            tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
            raise ModelError(f"verilator failed with exit code {result.returncode} (log {log}):\n{tail}")
        stamp.write_text(" ".join(command))
        return binary


def read_bits(path, cycles):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: bit file not written")
    text = path.read_text(errors="replace").strip()
    if len(text) != cycles:
        raise ModelError(f"{path}: {len(text)} bits, expected {cycles}")
    if set(text) - {"0", "1"}:
        raise ModelError(f"{path}: characters other than 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def read_words(path, cycles):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: word file not written")
    words = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        try:
            word = int(line)
        except ValueError:
            raise ModelError(f"{path}:{number}: {line.strip()!r} is not a decimal word") from None
        if not 0 <= word < 2**WORD_WIDTH:
            raise ModelError(f"{path}:{number}: {word} is outside {WORD_WIDTH} bits")
        words.append(word)

    # allow the decimator one cycle of latency
    expected = (cycles - 1) // DECIMATION
    if len(words) < expected:
        raise ModelError(f"{path}: {len(words)} words from {cycles} cycles, expected {expected}")
    return np.array(words, dtype=np.int64)


def run(params, folder, vin=None, tone=None, cycles=CYCLES, ofs=0, gain=0, binary=None):
    if (vin is None) == (tone is None):
        raise ModelError("give either a DC input or a tone (amplitude, frequency)")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ModelError(f"cycles must be a positive integer, not {cycles!r}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = Path(binary) if binary else build()
    if not binary.is_file():
        raise ModelError(f"{binary}: model binary not found")

    # write the parameters unless a file is given
    if isinstance(params, dict):
        params_path = write_params(folder / "params.txt", params)
    else:
        params_path = Path(params).resolve()
        if not params_path.is_file():
            raise ModelError(f"{params_path}: parameter file not found")

    # clear old outputs so that a failed run cannot leave them behind
    bits_path = folder / "bits.txt"
    words_path = folder / "words.txt"
    for path in (bits_path, words_path):
        path.unlink(missing_ok=True)

    command = [str(binary), f"+params={params_path}", f"+cycles={cycles}", f"+ofs={ofs_bits(ofs)}",
               f"+gain={gain_bits(gain)}", f"+bits={bits_path}", f"+words={words_path}"]
    if vin is not None:
        command.append(f"+vin={float(vin):.17g}")
    else:
        amplitude, frequency = tone
        command += [f"+tone_amplitude={float(amplitude):.17g}", f"+tone_frequency={float(frequency):.17g}"]

    log = folder / "model.log"
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()
        detail = "\n".join([line for line in lines if "Fatal" in line] or lines[-10:])
        raise ModelError(f"model run failed with exit code {result.returncode} (log {log}):\n{detail}")
    return Run(read_bits(bits_path, cycles), read_words(words_path, cycles), folder)


def decode_dc(words, skip=SKIP_WORDS):
    words = np.asarray(words)
    if len(words) < skip + 1:
        raise ModelError(f"{len(words)} words, the DC decoder skips {skip} and needs one more")
    settled = words[skip:].astype(float)
    fraction = float(np.mean(2 * settled / WORD_FULL_SCALE - 1))
    return fraction, fraction * FULL_SCALE


def read_dc(params, folder, vin, ofs=0, gain=0, cycles=CYCLES, binary=None):
    result = run(params, folder, vin=vin, cycles=cycles, ofs=ofs, gain=gain, binary=binary)
    fraction, volts = decode_dc(result.words)
    progress(f"{folder}: {vin * 1e3:+.3f} mV in, codes {ofs:+d} and {gain:+d}, "
             f"{volts * 1e3:+.4f} mV out ({fraction:+.6f} of full scale)")
    return volts
