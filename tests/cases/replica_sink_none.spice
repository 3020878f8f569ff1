* no replica cell, only a stray resistor
rstray spare 0 1k
