# Crossings

Text before.

<!-- begin: written by make crossings (tools/crossings.py) -->
old table
<!-- end: written by make crossings -->

Text after.
