from dataclasses import dataclass


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float
    ng: int

    def line(self, name, drain, gate, source, bulk):
        return f"{name} {drain} {gate} {source} {bulk} {self.device} w={self.w:g}u l={self.l:g}u ng={self.ng}"
