# Rhigh written without nSD and EXTBlock

LVS of the drawn OTA found no rhigh, and the first fix-up still left its middle unrecognised.

Cause: Magic writes an rhigh with pSD and SalBlock but without nSD (7/0) and EXTBlock (111/0), so neither the kit's deck nor the extraction sees a resistor. It also writes the body as PolyRes (128/0) alone and only the heads as GatPoly, so a cover grown from GatPoly reached the heads but not the body.

Fix: layout/fixup.py covers the merged GatPoly and PolyRes of each resistor by 0.18 um with nSD and EXTBlock, as Magic does with pSD, and `make layout` runs it on every GDS that Magic writes.
