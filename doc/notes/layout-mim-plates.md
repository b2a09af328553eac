# Layout: hold capacitor plates

The first drawn core took each hold capacitor's connection from the metal4 strip at the side of the MIM generator's cell. That strip carries the bottom plate (the generator joins it to the metal3 plate through via3), so K1 and K2 were shorted to VSS and the top plates floated. The top plate is the metal4 square over the MIM contact, and it now leaves on metal4 across the edge of the bottom plate, on the side away from the strip, while the strip takes the VSS connection. The left capacitor is mirrored so that the two face each other, and the first try put their inner vias on top of each other, which joined K1 to K2. Each capacitor now has 2.5 um of free space on either side.

The vias of the plates and of the trunks also came too close to the plates: the kit's KLayout deck wants 1.2 um from the bottom plate to other metal3 (capm.2b_a) and Magic 1.34 um from the MIM to unrelated metal3 (capm.11). The plate vias sit 2 um out, and the channel under the MIM row keeps its first track 1.7 um from the plates.

Shown by `signoff extract signoff/core.toml core` (LVS) and `signoff run signoff/core.toml --only drc`.
