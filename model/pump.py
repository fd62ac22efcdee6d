import numpy as np


class Pump:
    """PFD and pump as a charge for each pair of reference and divider edges.

    The error is the divider edge less the reference edge, so a late divider
    gives a positive error and pumps up. Currents are given at one code and
    scale with the code. A measured table of charge against error replaces the
    ideal charge where it is given.
    """

    def __init__(self, up, down, code, table=None):
        if up <= 0 or down <= 0:
            raise ValueError("pump currents must be positive")
        if not isinstance(code, int) or not 1 <= code <= 63:
            raise ValueError(f"pump code {code!r} is outside 1 to 63")
        self.up_step = up / code
        self.down_step = down / code
        self.table = None
        if table is not None:
            errors, charges, table_code = table
            errors, charges = np.asarray(errors, float), np.asarray(charges, float)
            if errors.ndim != 1 or errors.size < 2 or errors.shape != charges.shape:
                raise ValueError("a charge table needs at least two errors and as many charges")
            if np.any(np.diff(errors) <= 0) or np.any(np.diff(charges) <= 0):
                raise ValueError("a charge table must rise with the error")
            if not isinstance(table_code, int) or not 1 <= table_code <= 63:
                raise ValueError(f"charge table code {table_code!r} is outside 1 to 63")
            self.table = errors, charges, table_code

    def up(self, code):
        return self.up_step * code

    def down(self, code):
        return self.down_step * code

    def ideal(self, error, code):
        return (self.up(code) if error > 0 else self.down(code)) * error

    def charge(self, error, code):
        if self.table is None:
            return self.ideal(error, code)
        errors, charges, table_code = self.table

        # straight extension past either end, then scaled from the table's code
        if error < errors[0]:
            value = charges[0] + (error - errors[0]) * (charges[1] - charges[0]) / (errors[1] - errors[0])
        elif error > errors[-1]:
            value = charges[-1] + (error - errors[-1]) * (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
        else:
            value = np.interp(error, errors, charges)
        return float(value) * code / table_code
