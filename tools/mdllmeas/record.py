import numpy as np


class MeasureError(Exception):
    pass


class Record:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        # ngspice writes vector names in lower case
        wanted = name.lower()
        for index, header in enumerate(self.names):
            if header.lower() == wanted:
                return self.data[:, index]
        raise MeasureError(f"{self.path}: no vector {name} in the header")


def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: no header line")
    names = lines[0].split()

    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    try:
        data = np.loadtxt(rows, ndmin=2, comments=None)
    except ValueError as error:
        raise MeasureError(find_bad_row(path, lines, len(names)) or f"{path}: {error}") from None

    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows of {data.shape[1]} fields under a header of {len(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time steps backwards")
    return Record(path, names, data)


def find_bad_row(path, lines, width):
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"{path}:{number}: {len(fields)} fields under a header of {width}"
        try:
            [float(field) for field in fields]
        except ValueError:
            return f"{path}:{number}: not a row of numbers"
    return None
