"""The one error form of every input file the flow reads: FILE:LINE: message."""


class FileLineError(Exception):
    def __init__(self, path, line, msg):
        super().__init__(f"{path}:{line}: {msg}")
