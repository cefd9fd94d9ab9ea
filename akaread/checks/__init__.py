class CheckError(RuntimeError):
    pass
