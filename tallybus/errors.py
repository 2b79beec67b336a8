"""One error type for bad input: it names the file and the cause."""


class TallyError(Exception):
    def __init__(self, path, cause, line=None):
        self.path, self.cause, self.line = str(path), cause, line
        where = f"{path}:{line}" if line is not None else str(path)
        super().__init__(f"{where}: {cause}")
