class RecordError(Exception):
    """An input that cannot give a record."""
