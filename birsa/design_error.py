class DesignError(Exception):
    pass
