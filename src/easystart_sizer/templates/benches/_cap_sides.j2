.param side_cl = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*cl)) / 3e-15 * 1e-6}
.param side_cs = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*cs)) / 3e-15 * 1e-6}
.param side_ci = {(-1.6e-16 + sqrt(2.56e-32 + 6e-15*ci)) / 3e-15 * 1e-6}