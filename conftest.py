# Makes the etchsizer package importable from the checkout when pytest runs.
