.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

Design notes
============

Each entry records a failure met while designing, its cause and its fix.
Figures name the run that gave them.

