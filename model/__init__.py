from .loop import ALIGNED_STATE, Controls, Loop, Observation
from .params import Params, ParamsError

__all__ = ["ALIGNED_STATE", "Controls", "Loop", "Observation", "Params", "ParamsError"]
