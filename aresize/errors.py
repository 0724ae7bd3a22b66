class BlockError(Exception):
    pass
