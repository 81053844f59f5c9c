"""The one error Irva raises for bad input or a failed step."""


class IrvaError(Exception):
    """An error that names the cell and the step where it happened."""

    def __init__(self, cell: str, step: str, message: str):
        self.cell, self.step, self.message = cell, step, message
        super().__init__(f"{cell}: {step}: {message}")

    def __reduce__(self):  # so that an error raised in a pool worker reaches the caller
        return (IrvaError, (self.cell, self.step, self.message))
