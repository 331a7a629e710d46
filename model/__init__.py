from . import dco, loop, parameters, plant, tdc  # noqa: F401
