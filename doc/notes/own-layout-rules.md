# Own checks of latch-up and wide-metal spacing

Every drawn block (bias_dac, replica and comparator) is measured against two
rules of the kit's SG13G2 Layout Rules (Rev. 0.4) by two scripts of the
project, tools/rules/latchup.py and tools/rules/wide_metal.py. `make rules`
runs both on every GDS file in build/gds, after `make layout` has drawn them.
It fails when a script finds a violation or cannot read its file, and when
build/gds holds no GDS file at all. The checks live in the Makefile because
the analog configurations of signoff have no setting for decks of the
project's own. The specification asks for both rules in the sign-off, so the
gap stands open in signoff/pending (own_layout_rules).

Both scripts read the file's only top cell, or the top cell named like the
file when there are several, flatten it and read drawing layers only.

| Layer | GDS layer/datatype |
|---|---|
| Activ | 1/0 |
| nSD, nSD:block | 7/0, 7/21 |
| pSD | 14/0 |
| NWell | 31/0 |
| PWell, PWell:block | 46/0, 46/21 |
| IND | 27/0 |
| Metal1, Metal2, Metal3, Metal4, Metal5 | 8/0, 10/0, 30/0, 50/0, 67/0 |
| TopMetal2 | 134/0 |

## Latch-up, LU.b

Rule LU.b (section 7.2.2, Additional Rules for Substrate and NWell Ties)
allows at most 20 um from any portion of N+ Activ inside PWell to a substrate
tie. The script builds the derived layers of section 4.2, Special Layer
Configuration.

| Derived layer | Definition |
|---|---|
| PWell | not (NWell or PWell:block), or PWell:drawing |
| nSD | not (pSD or nSD:block), or nSD:drawing |
| N+ Activ | Activ and nSD and PWell |
| Substrate tie | Activ and pSD and PWell |

N+ Activ in an NWell (the ntaps) is not checked, and P+ Activ in an NWell is
no tie. The ties are grown by a disk of 20 um radius, drawn as a polygon of
256 sides, and every part of N+ Activ left outside is a violation. The rule
names any portion, so the script flags the far part of an N+ area even when
the rest of it lies close to a tie. For each violating part it then grows
the ties further, bisecting the radius until the part is covered, and
reports the part's box and its farthest distance from a tie, printed to
0.01 um.
The worst line gives the largest of these distances.

## Wide-metal spacing

| Rule | Layer | Width above | Parallel run above | Least space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1.0 um | 0.22 um |
| M1.f | Metal1 | 10.0 um | 10.0 um | 0.60 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1.0 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10.0 um | 10.0 um | 0.60 um |
| TM2.bR | TopMetal2 | 5.0 um | 50.0 um | 5.0 um |

The rules come from sections 5.16 (Metal1), 5.17 (Metal(n=2-5), where the
document calls them Mn.e and Mn.f) and 5.25 (TopMetal2). TM2.bR is not
checked within IND regions, so wide TopMetal2 inside IND does not count.

The script merges each metal layer and keeps the parts wider than the rule's
width by shrinking and regrowing them by half that width. A separation check
with projection metrics between the whole layer and its wide parts then finds
facing edges closer than the least space over a projected run longer than the
rule's run. A notch between two wide arms of one shape counts as well. The
check runs without shielding. With shielding on, two wide lines 0.21 um apart
on Metal1 gave no error here, because the wide copy of each line hid the
line's own edge. A pair of two wide shapes is found from both sides and
counted once. Each violation is printed with its rule, space, run and the
centre of the edge pair. The worst line names the violation with the smallest
ratio of space to least space.

## Output and exit status

Each script ends with `latchup: N violations` or `wide_metal: N violations`,
after a line that says how much it checked.

| Exit status | Meaning |
|---|---|
| 0 | no violation |
| 1 | at least one violation |
| 2 | file missing or unreadable, no top cell, or several top cells and none named like the file |

tests/test_rules.py draws small layouts on both sides of every limit above,
in both orders where a script picks the worst, and feeds both scripts a
missing, an empty and a garbled file.
