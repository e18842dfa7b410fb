from .bias import (BiasPick, BiasPlan, BiasTrim, error_pct, fit_reference, pick_bias_code, plan_bias,
                   trim_bias)
from .codes import bias_bits, offset_bits, offset_value
from .errors import TrimError
from .offset import (OffsetFit, OffsetPlan, OffsetTrim, drift_per_c, fit_gain, fit_offset, input_referred,
                     pick_offset_code, plan_offset, trim_offset)
from .tester import (BiasData, OffsetData, PartTrim, read_bias, read_offset, trim_files, write_bias,
                     write_offset, write_result)

__all__ = [
    "BiasData", "BiasPick", "BiasPlan", "BiasTrim", "OffsetData", "OffsetFit", "OffsetPlan", "OffsetTrim",
    "PartTrim", "TrimError",
    "bias_bits", "drift_per_c", "error_pct", "fit_gain", "fit_offset", "fit_reference",
    "input_referred", "offset_bits", "offset_value", "pick_bias_code", "pick_offset_code",
    "plan_bias", "plan_offset", "read_bias", "read_offset", "trim_bias", "trim_files", "trim_offset",
    "write_bias", "write_offset", "write_result",
]
