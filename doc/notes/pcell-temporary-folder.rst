Layout builds that delete each other's PCell module
===================================================

A fresh-clone ``.ci/run`` failed once because two planted faults rebuilt the amplifier's
layout at the same time under ``signoff run`` and one of the Magic runs stopped with
``FileNotFoundError``.

Cause
-----
The kit's PCell library writes each preprocessed module to the temporary folder under a fixed
name (such as ``via_stack_code_pre.py``), loads it and deletes it. Two processes that draw
PCells at once share that folder, so one can delete the module that the other is about to
load.

Fix
---
``make layout``, ``make layout-plot`` and ``make extract`` set TMPDIR to a folder of their own
under ``build/tmp``. Each fault rebuilds in its own copy of the tree, so no two builds share
one.

Eight copies of the tree on commit 91438f6 ran ``make layout`` at the same time, in three
rounds: all 24 builds passed. The same three rounds with every build's TMPDIR pointed at one
shared folder (``make layout PRIVATE_TMP=...``) gave one failed build in 24.
