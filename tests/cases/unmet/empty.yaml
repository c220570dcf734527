# an empty unmet list (the release gate's dry run)
rows: []
