"""Device line helpers with the kit's junction formulas (per finger count)."""
Z1, Z2, WMIN = 0.34, 0.38, 0.15

def fmt(v):
    s = f"{v:.4f}".rstrip('0').rstrip('.')
    return s

def junctions(w, ng):
    wf = max(w / ng, WMIN)
    if ng % 2 == 1:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    pd = (wf + Z2) * ng
    return as_, ad, ps, pd

class Cell:
    def __init__(self, name, ports):
        self.name, self.ports, self.lines = name, ports, []
        self.devices = []   # (name, kind, nodes, params, label)
    def mos(self, name, kind, d, g, s, w, l, ng=1, label=""):
        b = 'vss' if kind == 'n' else 'vdd'
        model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
        as_, ad, ps, pd = junctions(w, ng)
        self.devices.append((name, model, [d, g, s, b], dict(w=f"{fmt(w)}u", l=f"{fmt(l)}u", ng=str(ng), m="1",
            **{'as': f"{fmt(as_)}p", 'ad': f"{fmt(ad)}p", 'ps': f"{fmt(ps)}u", 'pd': f"{fmt(pd)}u"}), label))
    def units(self, prefix, kind, d, g, s, w, l, count, label=""):
        for k in range(1, count + 1):
            self.mos(f"{prefix}{k}", kind, d, g, s, w, l, 1, label)
    def cap(self, name, a, b, w, l, label=""):
        self.devices.append((name, 'cap_cmim', [a, b], dict(w=f"{fmt(w)}e-06", l=f"{fmt(l)}e-06", m="1"), label))
    def spice(self):
        out = [f".subckt {self.name} {' '.join(self.ports)}"]
        for name, model, nodes, params, label in self.devices:
            if model == 'cap_cmim':
                out.append(f"X{name} {' '.join(nodes)} cap_cmim w={params['w']} l={params['l']} m=1")
            else:
                ps = ' '.join(f"{k}={v}" for k, v in params.items())
                out.append(f"X{name} {' '.join(nodes)} {model} {ps}")
        out.append(".ends")
        return '\n'.join(out) + '\n'
