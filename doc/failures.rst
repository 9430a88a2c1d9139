======================
dahram design failures
======================

Each design failure met on the way is kept here with its cause and its fix.

