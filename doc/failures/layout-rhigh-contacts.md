# Rhigh heads off the salicide block's edge

The first drawn OTA failed the kit's deck at every rhigh head (Sal.e, then Rhi.d: the contacts must lie exactly 0.20 um from SalBlock).

Cause: Magic writes SalBlock over the resistor body only, with no extension along its length, while the first draft put the head contacts 0.40 um past the body as for a block that overlaps the heads by 0.20 um.

Fix: each head contact starts 0.20 um past the end of the rhigh body, and the terminal that has to pass the other segments leaves its head on a metal1 tail instead of a longer poly head, so every contact keeps that distance.
