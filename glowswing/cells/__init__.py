"""Row cells and the primitives gallery."""
