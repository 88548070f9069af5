# Metal3 wires too close to the op-amp MIM

Magic's rules failed the drawn cell on capm.11 and met3.3d: the sense track
ran 0.37 um from the MIM's bottom plate, and the nbias drop ended 1.13 um
below the capacitor.

Cause: a capacitor plate must keep 1.34 um from unrelated metal3, and a
metal3 plate wider than 3 um needs 0.4 um to other metal3. The plain
metal3 spacing of 0.3 um had been used.

Fix: the sense track moved 2 um to the left of the plate, and the MIM
moved 0.3 um up.
