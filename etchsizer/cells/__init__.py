"""Cell generators, one per family, and the library registry (cells/<name>/params.yaml)."""
