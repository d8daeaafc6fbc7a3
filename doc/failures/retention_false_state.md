# Retention bench settled on a false array state

The first retention bench guessed only the high storage nodes. At ss the plain bias solution failed, and the stepping fallbacks ignored the guess. One result had every cell stuck midway, which raised VSSA to a false 450 mV with 128 cells wrong, and another had every cell at 1, with VSSA at 390 mV.

The bench counts the cells that lost the checkerboard, and that count caught both. The bench now holds each cell's high node with `.ic` through the bias solution, so the stored pattern cannot be lost there, and the count stays in the bench as its own figure (`retention_errors`).
