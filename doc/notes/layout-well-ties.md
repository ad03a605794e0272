# Layout: NWell ties under the PMOS implant

## What failed

KLayout's deck reported 13 LU.a errors in the first core, on the long PMOS rows of the OTA: P+ active more
than 20 um from an NWell tie, although a tie stood every 12 um along each row.

## Cause

One pSD rectangle covered the whole PMOS row, including the ties placed between the transistors. Under pSD a
tie is P+ active, so only the tie at the row's start counted.

## Fix

pSD is drawn over each run of transistors between two ties and stops 0.5 um short of a tie's active. The deck
then found no error (`signoff run signoff/core.toml --only drc,lvs`).
