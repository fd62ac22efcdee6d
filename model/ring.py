import numpy as np


class Ring:
    """Band curves f(vctrl), one polynomial a band, fitted to measured points."""

    def __init__(self, vctrl, bands, degree=2):
        vctrl = np.asarray(vctrl, float)
        bands = np.asarray(bands, float)
        if bands.ndim != 2 or bands.shape[1] != vctrl.size:
            raise ValueError(f"each band needs {vctrl.size} frequencies, one for each control voltage")
        if vctrl.size <= degree:
            raise ValueError(f"{vctrl.size} points cannot fit a polynomial of degree {degree}")
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError("control voltages must rise")
        if np.any(bands <= 0) or np.any(np.diff(bands, axis=1) <= 0):
            raise ValueError("every band's frequency must be positive and rise with vctrl")
        self.vctrl = vctrl
        self.curves = [np.polynomial.Polynomial.fit(vctrl, band, degree) for band in bands]
        self.slopes = [curve.deriv() for curve in self.curves]

    @property
    def bands(self):
        return len(self.curves)

    def frequency(self, band, vctrl):
        return self.curves[band](vctrl)

    def gain(self, band, vctrl):
        return self.slopes[band](vctrl)

    def lock_voltage(self, band, frequency):
        """Control voltage at which the band runs at the given frequency, inside the fitted span."""
        roots = (self.curves[band] - frequency).roots()
        low, high = self.vctrl[0], self.vctrl[-1]
        span = high - low
        inside = [root.real for root in roots
                  if abs(root.imag) < 1e-9 and low - 0.5 * span <= root.real <= high + 0.5 * span
                  and self.gain(band, root.real) > 0]
        if not inside:
            raise ValueError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
        return min(inside, key=lambda root: abs(root - (low + high) / 2))
