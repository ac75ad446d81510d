"""Loop model of the quadrature clock PLL"""

from qpll.model.parameters import Parameters, ParameterError, Tuning
