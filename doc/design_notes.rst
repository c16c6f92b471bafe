=====================
Gabrix design notes
=====================

1. Design failures
==================

Each failure met while the blocks were designed is noted here with its cause
and its fix. The run that showed it is named as bench and corner.

