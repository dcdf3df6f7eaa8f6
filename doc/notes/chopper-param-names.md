# Parameter names that shadow ngspice functions

A sizing deck with `.param ln=0.13u` stopped while loading the kit's MOS models with "Undefined parameter [l]" and a formula error. ngspice evaluates a user parameter named `ln` in place of the natural logarithm, and the kit's PSP model cards call `ln()` in their expressions.

We renamed the deck's parameters (`lnn`, `wnn` and so on). Decks in this project must not define a `.param` whose name is an ngspice function (ln, log, exp, sqrt, min, max and the like).
