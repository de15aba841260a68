"""Errors in input files, each naming the file and the key at fault."""

from pathlib import Path


class FileKeyError(Exception):
    def __init__(self, path, key, message):
        self.path = Path(path)
        self.key = key
        self.message = message
        super().__init__(f"{path}: {key}: {message}" if key else f"{path}: {message}")

    def __reduce__(self):
        return type(self), (self.path, self.key, self.message)
