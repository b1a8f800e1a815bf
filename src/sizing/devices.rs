// Small-signal device stamps (provisional, replaced by the devices branch)
use crate::sizing::lookup::{Mos, Npn};
use crate::sizing::nodal::{Complex, Network, CHARGE};

pub fn npn(
    net: &mut Network,
    name: &str,
    c: &str,
    b: &str,
    e: &str,
    d: &Npn,
    emitter_extra_ohm: f64,
    temp_k: f64,
) {
    let (bi, ei, ci) = (
        format!("{name}.bi"),
        format!("{name}.ei"),
        format!("{name}.ci"),
    );
    net.resistor(name, b, &bi, (d.rbx + d.rbi).max(1e-3), temp_k + d.dtemp);
    net.resistor(
        name,
        &ei,
        e,
        (d.re + emitter_extra_ohm).max(1e-3),
        temp_k + d.dtemp,
    );
    net.resistor(name, &ci, c, (d.rcx + d.rci).max(1e-3), temp_k + d.dtemp);
    net.conductance(&bi, &ei, d.gpi);
    net.capacitor(&bi, &ei, d.cbe);
    net.capacitor(&bi, &ci, d.cbc);
    net.capacitor(b, c, d.cbep);
    net.capacitor(c, "0", d.cbcp);
    net.transconductance(&ci, &ei, &bi, &ei, Complex::real(d.gm));
    net.conductance(&ci, &ei, d.go.abs());
    net.noise(name, &ci, &ei, 2.0 * CHARGE * d.ic);
    net.noise(name, &bi, &ei, 2.0 * CHARGE * d.ib);
}

pub fn mos(net: &mut Network, name: &str, d: &str, g: &str, s: &str, b: &str, m: &Mos) {
    net.transconductance(d, s, g, s, Complex::real(m.gm));
    net.transconductance(d, s, b, s, Complex::real(m.gmb));
    net.conductance(d, s, m.gds);
    net.capacitor(g, s, m.cgs);
    net.capacitor(g, d, m.cgd);
    net.capacitor(d, b, m.cdb.max(0.0));
    net.noise(name, d, s, m.sid);
}

pub fn resistor(net: &mut Network, name: &str, a: &str, b: &str, ohms: f64, temp_k: f64) {
    net.resistor(name, a, b, ohms, temp_k);
}

pub fn npn_a2(d: &Npn) -> f64 {
    d.gm * d.gm / (2.0 * d.ic)
}

pub fn npn_base_a2(d: &Npn) -> f64 {
    npn_a2(d) / d.beta
}

pub fn mos_a2(m: &Mos) -> f64 {
    m.dgm_dvgs / 2.0
}

pub fn second_harmonic(a2: f64, v: Complex) -> Complex {
    (v * v).scale(a2 / 2.0)
}
