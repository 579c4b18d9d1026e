class ViewError(RuntimeError):
    """A view of a cell could not be made, or a check of it could not run."""
