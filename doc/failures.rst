.. ============================================================================
.. failures.rst
.. Design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each failure met while designing is kept here with its cause and its fix, in
the order it was met.
