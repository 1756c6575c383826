class TargetError(ValueError):
    pass


class SizingRefused(RuntimeError):
    def __init__(self, target, corner, device, detail):
        self.target, self.corner, self.device = target, corner, device
        super().__init__(f"{target} cannot be met at {corner} ({device}): {detail}")
