"""Error raised for bad input to the tools."""


class InputError(ValueError):
    pass
